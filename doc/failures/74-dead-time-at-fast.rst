Dead time still long at fast with an untrimmed generator
========================================================

Seen
  With ransc_nov starved from the untrimmed references (note 72), dead
  time at the switch gates on the clock bench is 48.4 ns at tt, 73.6 ns at
  fast and 71.2 and 86.7 ns at fast, 0 C, 1.08 and 1.32 V (``signoff sim
  signoff/ransc.toml clock``, commit ea9d060) against 61-92 ns at fast
  before; the plan asks 20-60 ns. tt moved from about 37 ns to 48 ns.

Cause
  The trim code was only part of the spread: code 1 against 4 is a factor
  18/15 in current, and the fast corner's dead time falls by about that
  (61-92 ns before, 71-87 ns now over the runs named); the rest is the generator's own law at ff, whose NMOS
  switches sit at a lower threshold. At tt the references give about 8 %
  less current than the old VN and VP, since Is at code 4 fell by 12/13
  with the trim diode's 13th unit.

Cause, found later
  The ratio between the generator's starving devices and their references
  moves with the process, not the code. An .op of ransc_bias at 50 nA
  (scratch deck) with trial devices on its IBIAS and vpfixed nodes: the
  generator's NMOS, w = 0.42 um in one finger at l = 4 um, carries 121.5 nA
  at ss 0 C, 82.4 nA at tt and 49.6 nA at ff 0 C, while one of 0.15 um
  fingers, as the IBIAS diode's, at l = 4 um carries 115.1, 127.0 and
  134.8 nA, and at l = 8 um 52.4, 52.7 and 53.3 nA. The narrow-width shift
  of the threshold differs between the corners, and a mirror whose fingers
  are wider than its reference's follows it. The PMOS, 0.51 um fingers at
  l = 0.5 um against the vpfixed diode's 0.3 um: 148.0, 139.6 and
  104.6 nA; in 0.3 um fingers, 123.6, 132.5 and 120.3 nA.

Attempts (scratch copies, the clock bench at each corner, schematic)
  1. Commit ea9d060 to c496f10: the generator moved onto the untrimmed
     references (note 72): fast 59.2-86.5 ns, slow 26.4-36.8, tt 48.4.
  2. Every starving device in fingers of its reference's width (NMOS
     0.15 um at l = 4 um, PMOS 0.3 um at l = 0.5 um), the currents at tt
     kept: fast 42.0-61.9 ns, slow 38.3-50.0; the cold fast crossing over
     60 ns. (With the NAND's pull-down at three fingers instead, fast read
     35.1-50.5 ns, but ngspice stopped in three of eight fast runs at 0 C,
     note 79, and it was not kept.)
  3. As 2, with the delay inverter's pull-down (the edge that ends the dead
     time) at four fingers: 34.8-57.7 ns over every corner and crossing
     (fast 38.9-57.7, slow 34.8-49.7, tt 37.1-52.3), 45.5-54.3 ns on the
     fast samples, the trim codes and clocks unchanged, no-load 0.3575 uA
     at tt (0.3601 before).

Fix
  Attempt 3, in cells/ransc_nov.spice (commit of this note). The figures
  of the design are the clock bench's in CI (README).
