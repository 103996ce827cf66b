Both phases high during the input ramp
======================================

Seen
  On the start-up bench the series and the parallel switches of one branch
  were driven on together while VIN rose: 1468 ns (branch A) and 1464 ns
  (branch B) with a gate past half swing on both sides once VIN passed
  0.4 V, at tt (a copy of benches/startup.sp saving every gate, cells of
  commit ad61944). Design review R15 counts 118 uA peak and 55 pC at tt,
  280 uA and 221 pC at slow.

Cause
  While VN and VP are still rising the starved gates cannot pull, so n1, fb1,
  n2 and fb2 sit near 0 V, and the C-element of each phase, fed from the rail,
  pulls both P1 and P2 up. Gating each pull-up by the other phase being low
  does not help alone: both phases start at 0 V, so both interlocks conduct
  (R20).

Fix
  A hold node, high by default, pulls both phases low and cuts both
  pull-ups; each pull-up is also gated by the other phase (interlock). The
  hold is a latch with no static current: hb is kept high by a long PMOS
  keeper (40 um long; a 30 um stack alone carries 100-280 nA over the
  corners) and pulled down only by
  a release leg on VN of about 50 Is; rdy follows hb inverted, raised by an
  Is/4 mirror; hold = not rdy. Released, only the Is/4 leg flows.

  Three traps on the way, each seen in a scratch clock deck with a 5 us ramp:
  a release leg on VP leaks while VP lags the ramp, and released the hold at
  once; a keeper with its 40 um gate on rdy coupled rdy up with VIN (tens of
  fF to the channel at VIN), so the keeper switch now has a minimum gate and
  the length sits in separate devices gated by VSS; at ss and 0 C every
  device is subthreshold up to VIN of about 0.75 V, hold sat at 0.35 VIN and
  the phases at 0.2 V, which the drivers read as high. A 74 fF MIM from hold
  to VIN keeps hold on the ramp until the latch has gain, and hb carries a
  MOS capacitor to VIN for the same reason.

  Figures (commit 6669c4c, scratch copies of the start-up deck saving every
  gate, the overlap counted as above): 0 ns for both branches at tt, slow
  and fast. With the IBIAS pin open (benches/ibias_open.sp, scratch run
  outside signoff, 40 us): at tt the gates stay within 1.4 mV of their off
  level, the input draws 9.1 nA at the end (peak 139 nA on the ramp); at
  slow within 21 mV, except G1B and G2B, which lag the ramp by 0.31 V at the
  instant VIN passes 0.4 V (subthreshold driver) while every other switch is
  off, and 0.45 nA at the end. At fast (ff, 70 C) the converter runs with
  the pin open: see note 25.
