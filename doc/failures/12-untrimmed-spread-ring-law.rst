Untrimmed clock spread from the ring's pull-down race
=====================================================

Seen
  At code 4, 1.2 V, 27 C the first cut ran at 0.72 MHz at ff and 1.21 MHz at
  ss, a spread of 1.68, more than the 3-bit trim covers (design review R14,
  R21). The plan took it for the equal-starving law, f ~ Is / (C (VIN - Vgs)),
  ff slow and ss fast.

  Scratch transients of the first-cut bias and ring (commit ad61944, code 4,
  1.2 V, 27 C, a 0 V probe in each starving device of the second stage; rise
  and fall of node r2 from 10 to 90%; "trip" is the voltage of the input r1
  when r2 falls through half the supply):

  =======  =======  ==================  ===================  ========
  process  f, MHz   r2 rise, ns (Ip)    r2 fall, ns (In)     trip, mV
  =======  =======  ==================  ===================  ========
  ss       1.204    193 (10.2 nA)       59 (38.2 nA)         621
  sf       1.081    199 (10.2 nA)       82 (32.0 nA)         612
  tt       0.991    198 (10.2 nA)       103 (27.0 nA)        647
  fs       0.887    196 (10.4 nA)       117 (23.0 nA)        707
  ff       0.713    185 (10.9 nA)       156 (20.7 nA)        787
  =======  =======  ==================  ===================  ========

Cause
  The inversion is confirmed, and the law with it, though not through the
  weak side: the rising edges, starved at Ip, take the same 185-199 ns at
  every process. The spread is all in the falling edges. With the strong
  side at only three times the weak one, a stage's pull-down overcomes its
  pull-up only once its input has nearly closed the PMOS switch, near
  VIN - |Vtp|: the trip runs from 621 mV at ss to 787 mV at ff, and the
  falling node follows its slowly rising input, so the pull-down averages
  3.7 Ip at ss but 1.9 Ip at ff. The node travels VIN - Vgs before the next
  stage flips: the equal-starving law. (The ff bias error of note 11 adds
  8% at 27 C and made ff read faster than this, not slower.)

  A stronger pull-down removes that term. With the first-cut bias the spread
  at k = 3, 6 and 10 was 1.69, 1.13 and 1.18 the other way (ff fast): past
  k = 6 the trip is set by the NMOS switch threshold, f ~ Ip / (C Vgs), and
  with the corrected bias the spread is least from k = 6 on (doc/clock.rst).

Fix
  Strong side at k = 8 times the weak side, with the bias of note 11: the
  spread at code 4 is 1.30 (ff 1.183, ss 0.908 MHz; ``python3 -m
  ransc.trim --table``, commit f15af81), within
  the range 1.41 of a = 14, and every process picks a code with one to spare
  (tt 4, ss 6, ff 1).
