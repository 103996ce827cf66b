Crowbar at the non-overlap generator's output
=============================================

Seen
  After the drivers' own stages were cut, the whole converter still drew
  433 nA with no load at tt (split-supply scaffold: NOV 93 nA, drivers 62 nA
  each), against 400 nA. Shrinking the driver's first stage alone saved 21 nA.

Cause
  Each phase output was a plain inverter fed by the slow starved feedback node:
  about 18-26 nA of crowbar per phase, and the driver's long-L first stage
  then paid again for the output's own edge.

Fix
  The phase output is a C-element: two PMOS in series (gates n1 and fb1) pull
  up, two NMOS in series pull down. n1 and fb1 carry the same level, fb1 two
  stage delays later, so the side that turns off is already off: no crowbar
  however slow fb1 is. The output floats for the ~25 ns while they differ and
  holds on the driver's gate. NOV 43 nA, drivers 47 and 46 nA, 349 nA in all
  (same scaffold); 354.5 nA on the noload bench at tt (schematic).

Also seen on the way
  Slowing one NOV inverter to win back dead time raised the next starved
  stage's current, since a starved gate's crowbar is its starving current
  times its input's transition time: the stage currents are kept similar
  (13-15 Is). The C-element switches near each threshold rather than at
  mid-rail, which widened the dead-time spread over corners; feedback stages
  at 15 Is keep 20.4-55.5 ns over the supply, temperature and process corners
  that were run (the fast-and-hot crossing at 1.08 V has the least, 20.4 ns
  at the phase outputs and 18.8 ns at the switch gates).
