Duty loop: a starved edge left mid-rail flips the next stage back
=================================================================

Seen
  First try of the duty loop of the design review, R36 (a scratch copy of
  cells/ransc_nov.spice of commit c6ab940; the clock deck outside signoff,
  doc/clock.rst section "Duty loop"): both generator NANDs given a slow
  starved pull-up (two w = 0.3, l = 4 um PMOS units, about 3 nA each, one of
  them on the loop's control node in phase 1's NAND), and the pull-ups of the
  inverters after them cut by ckb and CK so that the slow rise draws no
  crowbar. At fast on nominal devices the dead time read -1.0 ns and the
  phase balance 52.66 %; on fast sample 3, -1.6 ns and 62.44 % (24.13 %
  without the loop). At tt the NAND outputs took 263-324 ns to trip the next
  stage and crossed half supply 480 ns after CK.

Cause
  The slow node never finished its swing. At about 6 nA into about 5 fF it
  was still at 0.7-0.8 V when CK turned, and the cut pull-up of the
  inverter after it opened again on a switch still half on: a2 rose, fb2
  fell, n1 rose and phase 1 ended with phase 2 rising at the same instant.
  The pump then saw phase 1 short and the loop ran away from balance.

Fix
  A keeper beside each slow pull-up, gated by the output of the stage it
  drives (a1, a2): once that stage trips, the node completes its rise at
  once, and the NAND's pull-down is still free, since the keeper sits behind
  the NAND's own switches. With it the dead time came back (46.5 ns at tt,
  38.0 ns at slow, 54.7 ns on fast sample 3, same scratch deck). The loop
  itself is still open (notes 82 and 83).
