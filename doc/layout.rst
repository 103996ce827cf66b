ransc_power: the drawn core
===========================

.. image:: layout.png
   :alt: ransc_power layout: flying capacitors in two columns either side of the channel,
         switches above them, reservoir array to the right; below, the switches enlarged

``make layout`` draws the core with ``layout/ransc_power.py`` (klayout.db, the kit's
SG13_dev PCells) into ``build/gds/ransc_power.gds``; ``make layout-png`` makes the picture
above (the whole core, and the switches enlarged below it). The GDS is built, never
committed.

Size: 385.8 x 303.9 um, 0.1172 mm2 (``ransc_power.area_um2`` = 117,245 um2 in ``signoff
run signoff/ransc_power.toml --only drc,lvs,pex`` on commit 94030f8), against the
0.15 mm2 target; 79,425 um2 of it is MIM.

Floorplan
---------

* Switches. The eight switches sit in one row above the channel, branch A left of the
  centre line and branch B its mirror image: from the centre outwards S4, S2, S3 (NMOS,
  inside a P+ guard ring on VSS round the N+ of CB, design review R8) and S1 (PMOS, in
  its own NWell with its tie, both on VIN). Each phase's net drives a switch of each
  branch (G1: S2 of A and S4 of B), so S2 and S4 of both branches are next to the line
  and the G1 and G2 tracks cross it in 8 um. The gate of each switch comes from the
  table ``GATES`` at the top of the script, which a core fault patches together with
  the schematic (design review R22).
* Gates. Each gate net has its own Metal3 track just above the ring and a Metal2 line
  to its port at the top edge, 1-5 um higher, so the drivers can sit against the core.
* Supplies. Below the switch row, straps 3-3.5 um wide: VOUT on TopMetal2 (into the
  reservoir's top plates), VSS on Metal5 (into the reservoir's bottom plates), VIN on
  TopMetal1.
* Flying capacitors. Two columns of four 60 x 60 um units either side of a 24 um
  channel, ABBA down the left column and BAAB down the right: branch B's units are the
  mirror image of branch A's, and each branch has one unit at each end of the array and
  two in its middle, so a gradient in either direction moves both alike. Rows are
  8.2 um apart, beyond the extractor's 8 um side halo, so neighbouring plates of the two
  branches do not couple (doc/failures/32-interleaved-plate-coupling.rst). Each unit
  sends a Metal5 stub from its bottom plate (CB) and a TopMetal2 stub from its top plate
  (CT) into the channel. There each branch has one CB strap (Metal4, 0.6 um) and one CT
  strap (Metal3, 0.6 um); the branches' straps are 12 um and 18.5 um apart, and each
  unit's stubs are as long as its mirror image's, so the two branches' wires are equal.
* Top-plate pins. CTA and CTB are pins of the core (the labels on the CT straps,
  Metal3, in the channel) for the keepers of ransc_hold, which tie each top plate to VIN
  while the lockout holds (doc/failures/89). The keepers are not drawn: they are two
  0.5/0.13 um PMOS that belong in S1's NWell beside S1, when the core is next redrawn;
  until then the whole converter's benches take them from cells/ransc_hold.spice, as the
  other blocks outside the core.
* Reservoir. Nine 75 x 75 um units in a 3 x 3 array to the right, bottom plates merged
  on VSS (Metal5), top plates joined by three TopMetal2 columns into the VOUT strap.

Extracted wiring capacitance
----------------------------

From ``signoff extract signoff/ransc_power.toml ransc_power`` (Magic, parasitics "c") on
commit 94030f8; the pex check gives ``ransc_power.wiring_fF`` = 650.3 fF in all.
Capacitance per net, summed over its neighbours, in fF:

============  =========  ===========================================================
net           total      largest parts
============  =========  ===========================================================
CTA, CTB      79.5 each  57.4 to VSS; 17.7 to its own CB (beside Cfly, costs nothing);
                         1.8 to the other branch's CB; 1.3 from CTA to CTB
CBA, CBB      174.0      152.2 to VSS: the Metal5 bottom plates (107 by area) and strap
VOUT          171.3      169.1 to VSS (reservoir bottom-plate sheet)
G1, G2        2.9 each   1.8-1.9 to VSS, 0.7 from G1 to G2
G1B, G2B      1.0 each   0.8 to VSS
G1H, G2H      1.3 each   0.9 to VSS
VIN           9.5        6.6 to VSS (the S1 wells)
============  =========  ===========================================================

The full-swing gate nets (G1, G2, G1B, G2B) carry 7.8 fF of wire in all, within the 20 fF
of design review R24. Of CT's 57.4 fF to VSS, 33.6 fF is the top plates' own fringe
(8.4 fF a unit, measured with the channel straps and stubs taken out), which the
schematic's estimate (20 fF of wire on CT) left out: doc/failures/33-ct-plate-fringe.rst.

Checks
------

* DRC: no violation in the kit's KLayout deck; LVS: match (``signoff run
  signoff/ransc_power.toml --only drc,lvs,pex``, commit 94030f8).
* Own rules (``python3 layout/rules.py``, commit 94030f8): worst distance from N+ to a
  substrate tie 3.60 um (LU.b: 20 um); narrowest space beside a Metal1 line wider than
  0.3 um 0.300 um (rule 0.22 um); beside the wide Metal2-5 and TopMetal2 lines no other
  shape within ten times the rule (2.4 um for the 0.24 um rule, 6 um for 0.6 um, 50 um
  for TopMetal2's 5 um).
* Layout fault: the guard ring drawn without its P+ implant
  (``tests/faults/ring_without_implant.patch``) fails DRC (LU.b) and LVS (untied
  substrate).

The core in the converter
-------------------------

With the core's layout key in signoff/ransc.toml (extracted core, the four other blocks
schematic), drawn shapes of commit 94030f8: ``signoff sim signoff/ransc.toml BENCH
--corner C --samples 0`` for tt and slow, and for fast the clean copy of ``signoff run
signoff/ransc.toml --only faults`` (commit 9533b2f, same shapes):

=============================  ==========  ==========  ===========================
figure                         extracted   schematic   bench, corner
=============================  ==========  ==========  ===========================
output at 1.2 V (V)            0.5739      0.5737      load, tt
ratio at 1.2 V                 0.9566      0.9562      load, tt
efficiency (%)                 83.40       84.4        load, tt
ripple (mV)                    16.06       -           load, tt
output at 1.08 V (V)           0.5111      0.5108      load, slow
ripple (mV)                    16.33       16.38       load, slow
efficiency at 1.2 V (%)        80.21       81.27       load, fast
output at 1.08 V (V)           0.5214      -           load, fast
no-load input current (uA)     0.3896      0.3545      noload, tt
t90 (us)                       5.54        -           startup, tt
CB lowest (V)                  -0.119      -           startup, tt
CT above VIN (V)               0.0008      -           startup, tt
t90 (us)                       8.82        8.82        startup, slow
CB lowest (V)                  -0.195      -0.197      startup, slow
=============================  ==========  ==========  ===========================

Schematic figures from the README's run (commit 98e28f9, estimated loads; "-" where it
gives no figure at that corner). The no-load current rises by 35 nA, to within 10 nA of
its 0.4 uA row: the top-plate fringe and gate wires that the estimate left out.

These figures are of the first clock path and 3 um S2 and S3. With the revised bias,
ring and non-overlap generator the no-load current rose over the row, and S2 and S3 were
narrowed to 2 um (commit e99f3a9, doc/failures/41-noload-after-integration.rst; the
drawing is otherwise the same and passes DRC and LVS). The figures of that design are in
the README's table.
