Clock mismatch doubled with the new law
=======================================

Seen
  Ten fixed-seed mismatch samples of the clock bench at tt (commit f15af81)
  span 0.908-1.148 MHz, sigma 8.1%; the first cut gave 0.919-1.061 MHz and
  the plan sizes for 3-4% (R1). The row (0.8-1.2 MHz) still holds.

Cause
  Not the bias: the current of one ring unit on VP varies by 6.4% over 30
  seeds of the new ransc_bias and 6.0% of the first cut (scratch .op, the
  probe's own mismatch included). What changed is the ring's law: with the
  strong side at k = 8 each stage's trip is the threshold of its
  minimum-size NMOS switch (w = 0.15, l = 0.13 um, about 0.02 um2 of gate),
  where at k = 3 it was set by the starving currents near VIN - |Vtp|. Not
  yet confirmed by a run that sizes the switch alone.

Fix
  Open. Larger NMOS switches in the ring stages (more area, same threshold
  class) would average the trip; they load each node more, so Is and the
  trim table move with them, and R4 (node capacitance) must be rechecked.
