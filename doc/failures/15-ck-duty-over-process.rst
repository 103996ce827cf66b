CK duty moved with process
==========================

Seen
  With the strong side at k = 8 and the first-cut buffer (pull-up w = 0.3,
  l = 1 um; pull-down l = 0.5 um), CK's duty at 1.2 V, 27 C was 42.0% at ss,
  45.6% at tt and 48.8% at ff; with both first-stage starving devices at
  l = 4 um and the pull-up at 2.8 times the weak side it ran from 47.5% (ss,
  1.08 V, 70 C) to 58.4% (ff, 1.32 V, 70 C). The plan asks for 45-55% (R16:
  the phase high times differed 330 against 453 ns at slow). Scratch bias +
  ring transients at code 4.

Cause
  The buffer's first stage switches on the slow rising edge of r7, where its
  NMOS switch starts to out-pull its starved pull-up: a threshold that moves
  with process, as the ring's own trip does (doc/clock.rst). A pull-down at
  l = 0.5 um against diodes at l = 4 um added a ratio that moved with process
  as well.

Fix
  First stage's pull-down at l = 4 um like the diodes (13 times the weak
  side) and its pull-up at 2.4 times, which centres the remaining spread:
  46.1% (ss, 1.08 V, 0 C) to 54.2% (ff, 1.32 V, 0 C) over tt ss ff sf fs,
  1.08-1.32 V and 0-70 C, each process at its own code (commit f15af81).
