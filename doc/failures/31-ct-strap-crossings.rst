Flying-capacitor straps coupled the two branches
================================================

Seen
  The first drawn core had each branch's CT strap on TopMetal1 and its CB strap on
  Metal4, 7.8 um apart, in the channel between the flying-capacitor columns. Its
  extraction (``signoff extract``, Magic) gave 22.4 fF from CTA to CTB and 7.4 fF from
  CBA to CBB. The two branches run in anti-phase, so a capacitance between them sees
  twice the swing of one to ground.

Cause
  In the rows where both units' stubs cross the channel, each branch's TopMetal2 stub
  passes over the other branch's TopMetal1 strap; Magic's side halo is 8 um and the
  thick top metals have large sidewall and fringe terms (162 and 227 aF/um). The two
  Metal4 CB straps ran 216 um side by side inside that halo.

Fix
  CT straps on Metal3, CB straps on Metal4, both 0.6 um wide, the two branches' straps
  12 and 18.5 um apart: CTA to CTB 8.8 fF, then 1.3 fF with the rows apart
  (doc/failures/32-interleaved-plate-coupling.rst). Stacking a branch's CT strap over a wider CB strap to shield it from
  the substrate was tried and gave nothing (CT to VSS -3.4 fF, CB to VSS +4.1 fF).
