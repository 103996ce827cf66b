Input current with the IBIAS pin open grew at fast
==================================================

Seen
  ``make ibias-open`` from a 100 us ramp on the extracted core, commit
  220d2e8: the phases never overlap and VOUT stays at 7.1 mV or less, but
  the input draws 2.55 uA at fast over the last 20 us, against 0.23 uA
  at fast on commit c496f10; 0.26 uA at slow (0.37 before) and 1.6 nA at
  tt (8.4 before).

Cause
  Not found by a run. Between the two commits the non-overlap generator
  moved from the trimmed VN and VP onto the untrimmed references, its NMOS
  starving devices on the IBIAS diode itself and its PMOS ones on VPFIXED
  (note 72). With the pin open both float, and at ff, 70 C the leakage
  that already self-biases the bias cell (note 25) can leave the
  generator's starved nodes at mid-rail, where its unstarved output
  stages conduct. The lockout's comparator does the same (note 54).

Fix
  Open (signoff/pending, ibias-open-fast). Next: the ibias-open deck with
  each block's supply current probed, as the budget deck does, to name the
  block, then a pull to a defined level of the IBIAS node and of VPFIXED
  while the pin is open.
