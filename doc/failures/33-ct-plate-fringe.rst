CT carries three times its estimated wire load
==============================================

Seen
  The extracted core has 57.4 fF from each CT to VSS, against the 20 fF of wire that
  the schematic carried as an estimate; CB has 152 fF against 148 fF. With the core
  extracted, the no-load input current at tt rose from 0.3545 uA (schematic, README's
  run) to 0.3962 uA with the first floorplan and 0.3896 uA with the present one
  (``signoff sim signoff/ransc.toml noload --corner tt --samples 0``, commits 4a163d2
  and 94030f8), 10 nA from the 0.4 uA row.

Cause
  Each 60 x 60 um top plate has 8.4 fF of fringe to the substrate in Magic's
  extraction, 33.6 fF a branch (measured with the channel straps and stubs left out):
  the estimate counted only the bottom plate. The channel strap adds about 15 fF (by
  Magic's Metal3 area and perimeter figures), the stubs and drops the rest. The gate
  wires were not in the estimate either: 14.8 fF on the full-swing nets in the first
  floorplan, 7.8 fF once the supply straps moved below the switches.

Fix
  Partly: the gate wires were halved (0.3962 to 0.3896 uA, net of channel straps made
  13 um longer by the move). For CT, a bottom plate 2 um wider all round moved 1.3 fF
  a unit from CT to CB, but adds about 2.8 fF of plate to VSS by area; a CB strap
  under the CT strap gave nothing (31-ct-strap-crossings.rst). Fewer and larger flying-capacitor units (less edge per
  picofarad, fewer rows, shorter straps) would change the cell's Cfly units, which is
  the lead's call; the no-load budget of the architecture plan (section Budgets) should count the
  top-plate fringe.
