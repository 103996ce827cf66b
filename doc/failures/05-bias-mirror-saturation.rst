Subthreshold mirror out of saturation
=====================================

Seen
  With single long-L NMOS devices the trim legs carried 50% more than the
  intended ratio, and 30% more again at 70 C (bias scaffold runs).

Cause
  In this kit a long-L NMOS diode at 50 nA sits at Vgs of about 0.09 V (0.04 V
  at 70 C): it leaves saturation (Vds = Vgs < 4 U_T) while the legs, at
  Vds of about 0.8 V, see drain-induced barrier lowering on top.

Fix
  Each mirror unit is a stack of eight devices (w = 0.15, l = 1 um) in the
  diode and in every leg: the stack raises the diode's Vgs and shields the
  bottom device's drain. The drift over temperature fell to 2.6% at tt. It
  is not enough at ff, 70 C, where the bias current still rises about 40%
  (signoff/pending, clock rows at the fast corner).
