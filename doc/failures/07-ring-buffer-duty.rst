Ring buffer threshold sets the clock duty
=========================================

Seen
  With the pull-up of the ring's buffer stage at 0.9, 3 and 4.5 Is, CK's duty
  cycle was 64%, 52% and 37% (clock-path scaffold, tt).

Cause
  The buffer's input is a slow starved edge; the ratio of its starving
  currents sets where it switches on that edge, and so how long CK stays high.

Fix
  3 Is of pull-up against 13 Is of pull-down: 51.6% at tt, 41.8-56.4% over the
  supply and temperature sweep of the three process corners.
