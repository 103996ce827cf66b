Less no-load margin, and a dead time near its floor at fast
===========================================================

Seen
  After the power-up hold (note 21), the OUTH assist (note 22) and the
  10 fF gate straps in ransc_drv (note 23), the no-load input current at tt
  is 389.8 nA against the 400 nA row and the 354.5 nA of the first cut
  (``signoff sim ... noload --corner tt``, commit 6669c4c). ``make budget``
  on the same cells: NOV 53.1 nA, drivers 62.5 and 62.7 nA, total 394.6 nA
  over its own 20-40 us window (note 9's scaffold had 43, 47 and 46 nA).

  Dead time at the switch gates on the clock bench: 37.0 ns at tt, 56.2 ns
  at slow, 21.3 ns at fast (note 23); at fast with 1.08 V, the crossing
  that the locked corners do not hold, 16.1 ns with the clock at 1.349 MHz.

Cause
  The straps cost about 15 nA a driver: 5 fF more on each of the three
  gate nets, two of them full swing. The generator's share comes from the
  faster CKB fall and feedback stages (note 24, and 18 Is in the feedback
  stage to keep slow under 60 ns) and the Is/4 leg of the hold. The dead
  time follows 1/Is through the starved stages, and at ff and 70 C the bias
  mirror gives about 50 % more Is than at 27 C (design review R13), which
  is the clock-law entry of signoff/pending.

Status
  Both rows hold at the locked corners; 10 nA of margin stays on the
  no-load row at tt, to be spent on nothing else until the core's straps are
  extracted (R24). The fast 1.08 V crossing is under the plan's 20 ns and
  follows the bias fix.
