Duty loop: the control node kicked by its own device
====================================================

Seen
  Second try (note 81 with keepers; scratch clock deck at tt, nominal
  devices): the control node moved -96 mV and +106 mV at the phase edges of
  each period, 121 mV peak to peak, against a pump step of about 40 mV per
  phase, and the loop settled nowhere: the balance went from +15.8 % at
  16.9 us through zero to -24.6 % at 44 us with the node still falling.

Cause
  The controlled PMOS sat between the NAND's switches and its output, so its
  source was the switches' node: dragged from the rail to about 0.6 V
  through the device's own channel when n1 fell, floating through phase 1,
  and back at the rail when CK fell. Its gate (1.2 um2) couples that swing
  into a node of about 40 fF. The charge returns over a period, but the
  control current at n1's rise is taken on the kicked value.

Fix
  Partly: the starved devices moved to the rail side, sources on VIN (third
  try), which left 76-103 mV peak to peak at 42-43 us (tt, slow, fast
  sample 3; the pump's own step included). A larger capacitor lowers the
  kick and the loop's gain with it; not settled (note 83).
