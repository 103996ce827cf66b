ngspice stops on some whole-converter runs at tt
================================================

Seen
  Three runs at tt on the extracted core stopped with "Timestep too
  small ... trouble with node vin": ``make loadline`` at 2 uA (commit
  ccf2d1d) and ``make records`` at 20 uA (commit 9d47635), both at the same
  instant, 17.4887 us after the 5 us ramp began, and ``make ramps``' 1 ms
  ramp at 785.488 us (commit ebf153b), again at the same instant when the
  deck was rerun with the integration order held at 2. The same decks at
  1, 5, 10 and 15 uA, and at slow and fast, ran.

Cause
  Not found by a run. 17.5 us is where the output starts to rise at tt
  (t90 18.3 us): the lockout releases its latch and every driver takes
  its first edge together, into the 10 Ohm source. That the stop falls at
  the same instant at two loads points to an edge in the clock path, whose
  netlist does not depend on the load, not to the output.

Fix
  Open. The failed points stay in doc/load_corners.csv and doc/ramps.csv
  as rows that say so; the records take their top point at 15 uA
  instead of 20 uA. Next: the lockout's latch and release edges saved in
  the failing deck, and, if it is the latch, a finite edge rate there.
