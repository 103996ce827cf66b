Phases overlap through an input dip at slow
===========================================

Seen
  ``make ramps`` on commit ebf153b: with the input taken from 1.08 V to
  0.5 V in 20 us and back at slow (ss, 0 C), a series and a parallel switch
  of one branch were both driven past half swing for 270.8 ns in all,
  between 74.4 and 80.6 us, while VIN fell from 0.66 to 0.50 V. The clock
  was still running there. The same dip at tt and fast, and every 1 us and
  1 ms ramp that ran, gave no overlap.

Cause
  The lockout never turned: the dip deck rerun with its nets saved
  (scratch copy of that run, 95 us) showed det at VIN and HOLD low all the
  way down to 0.5 V. Its reference ref, a PMOS diode to VSS on about Is/20
  (0.25 nA at ss, 0 C), fell from 0.33 to 0.08 V while VIN fell, though its
  current did not change: ref is the gate of the threshold switch XMPS
  (w = 0.15, l = 8 um), whose inverted channel sits at VIN, so about 9 fF
  of gate coupled ref to the falling input, 0.26 nA at 29 mV/us, more than
  the diode's current. With ref dragged down, VIN - ref stayed above the
  switch's threshold. A DC sweep of the same cells (bias and lockout
  alone) held from 0.707 V down, so the fault was the ramp's rate.

Fix
  The two lengths swapped: XMPS at l = 2 um (a quarter of the gate) and the
  diode XMPD at l = 8 um, whose own gate at VSS now holds ref down to VSS,
  the safe side. Bias and lockout alone (scratch decks, DC sweeps down and
  up at 1.3-0.2 V): falling thresholds 0.702 V at ss 0 C, 0.577 V at ss
  70 C, 0.562 V at tt, 0.457 V at ff 0 C and 0.312 V at ff 70 C, unchanged
  within 10 mV; rising 0.867, 0.767, 0.697, 0.567 and 0.447 V, 50-60 mV
  lower than before, so the hysteresis is 0.135-0.165 V. Through the same
  dip HOLD rises at VIN 0.698 V, 4 mV under the DC threshold. The whole
  converter through the dip runs with no overlap at tt, slow and fast
  (``make ramps`` on commit d1d0609, doc/ramps.csv).

  The phases then sit held while VIN is under the output's level, and
  CT, left floating, rides up to 0.18 V over VIN at slow before the
  series PMOS's junction takes it; the start-up rows allow 0.3 V.
