First DRC run of the drawn core
===============================

Seen
  ``signoff run signoff/ransc_power.toml --only drc`` on the first GDS: Metal3 and
  Metal4 below minimum area (M3.d, M4.d, 16 places), Metal5 wider than 30 um without a
  slit (Slt.c.M5, 1 place) and 416 contacts off the 5 nm grid. LVS matched at once.

Cause
  The kit's via_stack PCell leaves a 0.29 x 0.2 um pad on each layer between its
  bottom and top (0.058 um2, M3.d and M4.d ask 0.144 um2). The reservoir's Metal5 sheet
  went on up to the VSS strap as one 232 x 31 um piece where no MIM lies over it. The
  guard ring spaced its contacts evenly along sides whose length is no multiple of the
  pitch.

Fix
  A 0.42 um square on every Metal2-4 layer between a stack's ends; the sheet stops at
  the reservoir and a 20 um wide Metal5 piece joins it to the strap; every drawn
  coordinate snapped to 5 nm. Zero violations since.
