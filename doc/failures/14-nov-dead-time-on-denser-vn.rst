Non-overlap dead time lost on the denser VN
===========================================

Seen
  With the bias of note 11 and the first-cut ransc_nov, the clock bench
  (``signoff sim signoff/ransc.toml clock --samples 0``, commit c035598)
  printed nonoverlap_ns 14.6 at tt, 0.11 at slow and 4.2 at fast, against
  32-41 ns before; the plan asks for 20-60 ns and the mismatch row for at
  least 10 ns.

Cause
  ransc_nov's starving devices are l = 0.5 um copies of the VN and VP
  diodes. The VN diode is now four times denser (note 11), so VN sits higher
  (250 mV against 180 mV at tt, 1.2 V) and the NOV's NMOS starving device
  (w = 2.1 um, l = 0.5 um, ng = 7) carries 726 nA at tt, 406 nA at ss, 0 C,
  1.08 V and 1230 nA at ff, 70 C, 1.32 V, where it carried 95, 45 and
  290 nA (scratch .op of ransc_bias at code 4, the device's drain at
  mid-rail). Its PMOS (w = 0.9 um, l = 0.5 um, ng = 3) carries 83, 76 and
  98 nA, where it carried 141, 132 and 246 nA, since one VP unit now
  carries 2/3 of Is. The falling edges of the NOV's gates became much
  faster than its rising ones, and the dead time went with them.

Fix
  Done in commit e99f3a9 (note 41), as proposed here: its NMOS starving devices
  scaled to the new VN, and its PMOS ones to the new VP. On the new bias an
  l = 4 um copy tracks far better than l = 0.5 um: an NMOS w = 0.27 um,
  l = 4 um carries 61.8, 58.0 and 66.9 nA at the three corners above, and a
  PMOS w = 0.3 um, l = 4 um 6.59, 6.47 and 6.92 nA (Is = 9.4 nA nominal at
  code 4). A scratch copy of the project with the NOV's NMOS starving
  devices 7.5 times narrower and its PMOS ones 1.67 times wider (l kept at
  0.5 um) gave 45.5, 41.6 and 56.8 ns at tt, slow and fast in the same clock
  bench, with the same trim codes.
