Interleaved plates coupled across the branches
==============================================

Seen
  With the straps mended (31-ct-strap-crossings.rst) the extraction still gave 8.8 fF
  from CTA to CTB and 6.2 fF from CBA to CBB, with the flying-capacitor rows 2.8 um
  apart.

Cause
  Interleaving puts a unit of the other branch above and below most units. Adjacent top
  plates (TopMetal1) were 5.1 um apart and adjacent bottom plates (Metal5) 2.8 um, both
  inside Magic's 8 um side halo, along 59-61 um of edge each.

Fix
  Rows 8.2 um apart (pitch 69.4 um; 16 um more height): CTA to CTB 1.3 fF, CBA to CBB
  1.6 fF. The plate fringe that went to the other branch now goes to the substrate, so
  CT to VSS rose from 45.8 to 56.5 fF; against twice the swing, the sum still fell.
