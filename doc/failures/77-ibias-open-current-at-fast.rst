Input current with the IBIAS pin open grew at fast
==================================================

Seen
  ``make ibias-open`` from a 100 us ramp on the extracted core, commit
  220d2e8: the phases never overlap and VOUT stays at 7.1 mV or less, but
  the input draws 2.55 uA at fast over the last 20 us, against 0.23 uA
  at fast on commit c496f10; 0.26 uA at slow and 1.6 nA at tt.

Cause
  The lockout released with no bias. The ibias-open deck at fast rerun with
  each block on its own 0 V source and the lockout's nets saved (scratch
  copy, 140 us) gave the non-overlap generator 1.07 uA and phase 1's driver
  1.31 uA of the 2.55 uA, with HOLD low: at ff, 70 C leakage alone left VP
  0.14 V under VIN, which lifted det and the timer against sinks gated by
  a VN of 53 mV, and the ring ran on leakage. Phase 1 sat at 0.82 V, half
  way, and its driver conducted from rail to rail. The generator's move
  onto the untrimmed references (note 72) had only changed the timing of
  the same release.

Fix
  A no-bias leg in the lockout, cells/ransc_uvlo.spice: an off PMOS whose
  leakage lifts a node, nobias, that an NMOS on the IBIAS pin pulls to VSS
  once the pin carries current, and an NMOS on nobias that resets the
  timer, so HOLD stays at VIN while the pin is at VSS. The pin sits at
  0.134 V at 40 nA at ff 70 C and at 0.4 mV when open; with bias and lockout
  alone (scratch decks, 140 us), nobias reads 0.87-1.07 V with the pin
  open and under 4 mV at 40 nA at ss 0 C, ss 70 C, tt, ff 0 C and ff 70 C,
  and the leg adds 0.1 nA at tt and 6.6 nA at ff 70 C to the input.
  ``make ibias-open`` on commit d1d0609: 0.0015 uA at tt, 0.080 uA at slow,
  0.046 uA at fast, no overlap, VOUT at most 0.27 mV; on commit a919a5d,
  with the generator of note 74: 0.0016, 0.080 and 0.050 uA.
