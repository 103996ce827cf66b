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
