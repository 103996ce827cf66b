Phases overlap, and CT rides over the input, through a fall to 0.2 V at slow
============================================================================

Seen
  The falling-input bench (benches/fall.sp: the converter settled at
  5 uA, the input from the supply to 0.2 V in 20 us, held 10 us, back in
  20 us), ``signoff sim signoff/ransc.toml fall --corner slow --samples
  10`` on commit 46acd3c, extracted core. The nominal slow corner kept
  the phases exclusive, its lockout holding them from VIN 0.684 V, but
  two of the ten samples did not: 4.3 ns of overlap on sample 2 and
  14.3 ns on sample 3, S1 and S2 of branch A driven with its S3 while VIN
  passed 0.688 and 0.677 V, above the input where their lockouts held
  (0.665 and 0.670 V). Over the samples the lockout held at 0.665-0.701 V
  (sigma 11 mV) and released on the return at 0.842-0.903 V. Separately,
  CT reached 0.307 V over VIN at the nominal corner and 0.291-0.316 V on
  the samples, 9 of 10 over the 0.3 V of the start-up rows, at the
  bottom of the fall.

Cause
  Overlap: at slow the clock path itself fails near 0.64-0.69 V. With the
  lockout replaced by a hold that the deck releases for good after
  start-up (scratch deck, nominal slow, the input from 1.08 to 0.2 V in
  100 us) the first overlap came at VIN 0.637 V, and the shortest dead
  time between a series and a parallel switch of one branch fell from
  37 ns at 1.08 V to 11 ns at 0.60 V: S3's gate falls to VOUT through
  XM3N with only VIN - VOUT of drive, and with VOUT still near half the
  input that is about 0.4 V at ss, 0 C. The lockout's falling threshold
  (two PMOS source-gate voltages, where XMPS's current falls to the sink
  of about Is/8) sat only 40-50 mV above, and at ss, 0 C the bias starves
  below about 0.7 V, so Is, and with it the threshold (note 52), falls as
  the input does.

  CT: once the lockout holds, all four switches of each branch are off.
  The branch that was last in series keeps CT at the input's level of
  that moment and its flying capacitor its charge, and as the input falls
  CT can only follow through S1's drain junction into its well at VIN,
  dragging CB with it. At ss, 0 C that junction needs about 0.3 V of
  forward bias to carry the plates' parasitic charge at 44 mV/us. The
  threshold hardly matters (the junction, not the level held, sets the
  excess); only a hold below about 0.5 V would leave less, and there the
  clock path has failed.

Fix
  Overlap: the lockout's sink XMNB at about Is/2 (the VN diode's width,
  twice its length) instead of Is/8: the falling threshold rises by the
  log of four in subthreshold while the rising one, set by the 3 Is of
  the hysteresis leg, moves little. Bias and lockout alone (scratch deck,
  input at 4.3 mV/us up and down, then up and down at 44 mV/us): the hold
  on the fast fall moved from 0.683 to 0.751 V at ss 0 C, 0.525 to 0.567 V
  at tt and 0.271 to 0.297 V at ff 70 C; the release on the fast rise from
  0.934 to 0.951, 0.739 to 0.743 and 0.455 to 0.451 V. It costs 3/8 Is
  more while running, about 3.2 nA at tt.

  Tried and dropped (same scratch deck, ss 0 C): XMPS as two or three of
  its devices in series held at 0.756 and 0.771 V on the slow fall but at
  0.653 V and not at all on the fast one (the whole converter on the fall
  bench: 0.656 V, and 292 ns of overlap with three), the bias lagging
  under its larger gate; the reference diode XMPD as two to eight in
  series lifted the fast-fall hold by 21-68 mV but put the release at
  0.96-0.98 V on the fast rise, close to the 1.08 V supply; a MOS
  capacitor on ref changed nothing.

  CT: not mended. The lockout cannot mend it: what it would need is a
  path for CT to VIN while the phases are held (a larger p+ junction from
  CT into S1's well, or S1 itself turned on while held, which needs a
  gate net of its own), in the core or the drivers. The rows
  fall_ct_over_vin and fall_ct_over_vin_samples are on signoff/pending.

  The same bench stopped on slow sample 1 at the lockout's edge (VIN
  0.756 V), under gear and under the trapezoidal rerun alike, "timestep
  too small" at node vin (note 79); with 2 pF of decoupling on the
  bench's input the rerun passes. Every supply has some; the whole
  question of the input's decoupling is the design review's R38.

  Open: with bias and lockout alone at ss, 0 C and the input rising at
  4.3 mV/us, HOLD fell for 2.5 us at 0.648 V, where the bias is starved
  (before this note it released there for good, at 0.639 V, under its own
  falling threshold). A rising input leaves VOUT low and the clock path
  holds; the 100 us ramp of startup_slow shows no overlap at slow, nor
  does the 1 ms ramp of ``make ramps`` at slow (that case alone, commit
  be21167: CB -0.0827 V, CT 0.0069 V over VIN, t90 -75.0 us).

Figures
  ``signoff sim signoff/ransc.toml fall --corner slow --samples 10`` on
  commit 68ae6dc: no overlap at the corner or on any sample, the shortest
  dead time through the fall and return 33.09 ns (28.22-34.77 ns on the
  samples); the lockout holds at 0.752 V (0.736-0.767 V, sigma 10.6 mV)
  and its comparator turns on the return at 0.868 V (0.858-0.914 V); CB
  at least -0.1251 V (-0.1305 V); recovery 0.85 us after the return
  (0.13-2.00 us); CT 0.307 V over VIN (0.302-0.316 V), unmet. At tt and
  fast (``--samples 0``): holds at 0.562 and 0.291 V, no overlap, CT
  0.180 and 0.025 V. With the lockout out of the way (scratch deck on
  the same cells) the clock path first overlaps at slow at 0.651 V on the
  bench's 20 us fall: 101 mV under the corner's hold, and the highest
  failure seen on a sample, 0.688 V, 48 mV under the lowest sample's
  hold. ``signoff sim ... noload --corner tt --samples 0``: 0.3604 uA,
  against 0.3575 uA in CI on commit 9d851a7, the sink's 3/8 Is.
