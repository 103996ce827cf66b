Ripple estimate off by two
==========================

Seen
  The plan's ripple estimate, I T / (2 (2 Cres + 2 Cfly + Cload)), gave about
  18 mV for Cres = 50 pF and Cfly = 20 pF. A stiff-drive run of the power stage
  alone (tt, 1 MHz, 5 uA, Cres = 50.8 pF, Cfly = 21.6 pF) gave 24 mV, and 25.7 mV
  at ss with the smaller MIM: the slow corner at 0.9 MHz would have been over
  30 mV.

Cause
  With ideal switches each phase leaves a single free node, VOUT, which holds
  Cres, Cload and both flying capacitors (one in series with the input, one to
  ground). The load drains that node for half a period, so the ripple is
  I T / (2 (Cres + 2 Cfly + Cload)): Cres counts once, not twice.

Fix
  Cres raised to 9 x 8.45 pF = 76 pF (bottom plate on VSS, so it costs area
  only): 16.4 mV in the same stiff-drive run, 17.3 mV in the whole converter at
  tt and 16.4 mV at slow (load bench, schematic).
