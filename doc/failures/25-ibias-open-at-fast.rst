The clock runs with the IBIAS pin open at ff, 70 C
==================================================

Seen
  benches/ibias_open.sp at ff, 1.32 V, 70 C (cap wcs, res bcs; scratch run
  outside signoff, commit 6669c4c): the hold released at VIN of about
  0.4 V, the ring ran at 0.41 MHz, the output came up to 0.608 V and the
  input drew 2.9 uA at the end of the 40 us run. The phases never overlap
  there: a copy of the start-up deck with the pin open and every gate saved
  counts 0 ns for both branches, with a period of 2447 ns and 60.5 ns of
  dead time. At tt and slow every switch stays off (note 21).

Cause
  With the pin open the bias is not absent at ff and 70 C: the mirror's own
  leakage sets VN to 0.074 V (0.18 V when biased at tt), a starving current
  of about 40% of the trimmed one, going by the clock. The hold's release
  leg is about 50 Is against a keeper of 100-280 nA, so it releases at a few
  nA of Is and cannot tell this from a real bias; a release threshold
  between 40% and 100% of Is would leave no margin at ff, 0 C.

Status
  Not mended in ransc_nov. The bias must give no starving current with the
  pin open (ransc_bias: a leakage path that holds VN low, or legs that
  leak less at 70 C). Until then the IBIAS-open run passes at tt and slow
  only.

Rerun after the NOV resize
  The same deck at ff, 1.32 V, 70 C (cap wcs, res bcs) on the extracted core
  and the cells of commit b2aa743 (``outside_run`` of ransc/bench.py,
  build/ibias_open_ff70, not a make target): the hold still releases and
  phase 1 toggles with a period of about 4.5-5 us, but phase 2 rises once
  (at 6.2 us) and never again, so no charge moves: VOUT peaks at 0.43 V and
  falls to 2 mV by 40 us. The phases never overlap (0 ns). The input draws
  0.51 uA over 20-30 us and 0.30 uA over 30-40 us, still falling, which is
  phase 1's gate charge at that slow clock on top of leakage. So the
  converter no longer runs with the pin open, but the bias still gives a
  starving current from leakage: the fix still belongs in ransc_bias.
