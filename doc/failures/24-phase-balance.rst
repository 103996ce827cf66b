Phase 2 longer than phase 1 by twice the CKB delay
==================================================

Seen
  Phase high times differ by 330 against 453 ns at slow (design review
  R16). Fed from a clean 50 % CK (a scratch copy of the clock deck with a
  pulse of 25 ns edges in place of the ring), the first cut's generator
  alone made phase 2 about 40 ns longer than phase 1 at tt.

Cause
  Phase 1 ends on CK's own fall; phase 2 ends on CKB's fall, one starved
  inverter later, and each phase starts when the other has ended. So phase 2
  gains the CKB delay and phase 1 loses it: twice the delay of that
  inverter, 10-20 ns at these currents.

Fix
  The CKB inverter falls fast: its NMOS starving device runs at about
  30 Is, while its PMOS side stays at 13 Is, which bounds the crowbar on
  CK's slow edges as before. From a 50 % CK the phases now differ by 0.96 %
  of the period at tt (453.0 and 462.6 ns) and 1.34 % at slow (435.0 and
  448.4 ns); from 45 % and 55 % CK at slow, by 11.3 % and 8.6 %, the CK
  duty itself (commit 6669c4c, scratch runs).

Status
  With the ring's CK the phases still differ by 2.7 % at tt, 11.2 % at slow
  (345.7 and 447.4 ns) and 12.7 % at fast (501.8 and 384.2 ns), on the
  load bench (scratch copy saving every gate, same commit): the CK duty of
  the ring (38.0 % at slow and 54.0 % at fast on the clock bench), which is
  mended in ransc_ring. The 10 % row (R16) is not met until then.
