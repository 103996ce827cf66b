Phases overlap through an input dip at slow
===========================================

Seen
  ``make ramps`` on commit ebf153b (cells as in the later commits up to
  the CI run named in the datasheet): with the input taken from 1.08 V to
  0.5 V and back at slow (ss, 0 C), a series and a parallel switch of one
  branch were both driven past half swing for 270.8 ns in all, between
  74.4 and 80.6 us, while VIN fell from 0.66 to 0.50 V; the clock was
  still running there (G1 swung 0 to 0.59 V at VIN 0.63 V), and the GH
  nets (VOUT to VIN) lagged their phases. The same dip at tt and fast,
  and every 1 us and 1 ms ramp that ran, gave no overlap (doc/ramps.csv).

Cause
  Not confirmed by a run. The lockout's rising threshold at ss, 0 C is
  about 0.95 V with 0.15-0.25 V of hysteresis, so it should have held the
  phases from about 0.75 V down; it did not. Its comparator and timer are
  fed from Is and VP, which sag with VIN, and HOLD is released by the
  latch XMPL until the timer node falls, so a falling input may not
  re-arm it before the drivers lose their swing.

Fix
  Open (signoff/pending, dip-overlap-slow). Next: the dip deck with the
  lockout's det, late and HOLD saved, to see which of them fails to turn.
  The switches' own thresholds at ss, 0 C (about 0.5 V) mean that little
  current can have flowed in the overlap at VIN 0.5-0.66 V, but the bench
  counts a switch driven past half swing as on, and so does this note.
