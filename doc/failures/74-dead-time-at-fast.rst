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

Fix
  Open. The references now hold the generator's currents over the trim
  codes; the remaining spread (tt 48, fast up to 87 ns) is a factor 1.8,
  inside the 3 of 20-60 ns, so a generator about 1.5 times faster
  (its starving devices) would bring fast near 58 ns and tt near 32 ns, at
  more no-load current; not yet tried.
