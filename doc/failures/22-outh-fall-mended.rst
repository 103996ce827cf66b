OUTH fall at the slow corner, mended
====================================

Seen
  Note 10: at ss, 0 C, 1.08 V the S3 gate net (OUTH, VOUT..VIN) fell in
  28 ns against the plan's 5 ns, with only VIN - VOUT of gate drive on the
  NMOS that pulls it to VOUT.

Cause
  As note 10. Widening that NMOS would add gate charge on OUTB in every
  cycle.

Fix
  A PMOS from OUTH to VOUT, gated by OUT, starts the fall: when the phase
  ends OUT is low and this PMOS sees OUTH itself (up to VIN) as gate drive,
  and the charge still goes to the output. 0.3 um wide, it adds about
  0.4 fF on OUT. OUTH now falls (90 to 10 %) in 3.9 ns at slow and 0.36 ns
  at fast, with the gate straps at 10 fF (scratch copy of the start-up deck,
  steady state after 60 us, commit 6669c4c); G1 falls in 0.53 ns and G1B in
  2.3 ns at slow.
