OUTH falls slowly at the slow corner
====================================

Seen
  At ss, 0 C, 1.08 V the fall of OUTH (the S3 gate net, VOUT..VIN) takes 28 ns
  from 90% to 10%, against under 3 ns for every other gate edge (split-supply
  scaffold). The dead time at the switch gates there is 35 ns, 17 ns shorter
  than at the phase outputs.

Cause
  The NMOS that pulls OUTH down to VOUT has only VIN - VOUT, about 0.54 V, of
  gate drive with its source on VOUT: near threshold at ss and 0 C.

Status
  Not mended. The plan's target of gate edges under 5 ns is missed at this
  corner; the dead time stays within the non-overlap rows there. A wider or
  longer pull-down adds gate charge on OUTB in every cycle (about 11 nA for
  twice the width), which the no-load budget can't spare at tt. Listed in
  signoff/pending under drv-outh-edge.

Superseded
  Mended in note 22: OUTH falls in 3.9 ns at slow.
