No-load current over the row once the blocks met
================================================

Seen
  With the new bias (notes 11-13), the power-up hold (note 21) and the drawn
  core together, the no-load bench read 0.458 uA at tt against 0.400 uA
  (signoff sim noload, a trial merge of the three blocks on the extracted
  core). The budget deck on the same netlist: bias 25.7, ring 50.3, NOV 76.3,
  drivers 65.0 and 63.9, power core 132.5, bench bias 50 nA.

Cause
  Three terms had each been budgeted on another block's first cut. The NOV's
  l = 0.5 um NMOS starving devices mirrored a VN diode that is now six devices
  long, so they ran five to eight times their intended current (note 14); its
  "Is/4" hold leg, a two-device stack on that diode, carried about 1.5 Is. The
  drivers carried 10 fF strap estimates per gate net (note 23) that the
  extracted core now holds itself (2.9, 1.0 and 1.3 fF). And the core's plates
  cost 40 nA more extracted than estimated (note 33).

Fix
  NOV NMOS starving devices as l = 4 um copies of the VN diode's unit, PMOS
  1.7 times wider on the new VP, the hold leg a six-device stack at Is/4; the
  drivers' wire estimates only to the core's edge (3 fF); S2 and S3 2 um wide
  instead of 3 um (the output is set by 1/(8 Cfly f); 0.942 of VIN/2 at slow
  against 0.88). No-load 0.3975 uA at tt (signoff sim noload, commit
  e99f3a9): met, with 2.5 nA to spare, which nothing else may spend.
