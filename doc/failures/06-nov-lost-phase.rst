Non-overlap generator lost a phase
==================================

Seen
  With a long-L output inverter hung on each feedback node, P2 never rose
  (clock-path scaffold, tt).

Cause
  The output inverter put about 10 fF of gate on a feedback node that its
  starved gate charged at about 45 nA: the feedback arrived after the other
  NAND had already been released, and the cross-coupled pair settled with one
  phase stuck low.

Fix
  A minimum-width output inverter and a stronger starved feedback stage, so
  the feedback node stays the fastest node of each half.
