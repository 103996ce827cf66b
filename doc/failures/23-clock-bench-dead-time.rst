Clock bench and load bench disagreed on the dead time
=====================================================

Seen
  At slow the clock bench printed 45.5 ns of dead time against 62-65 ns at
  the switch gates of the load bench (design review R18).

Cause
  Mostly the clock bench's OUTH rail: an ideal source at VIN/2, 0.540 V at
  slow, where the converter's output sits at 0.5095 V. With the cells of
  commit ad61944 at slow (scratch runs): the old clock bench gave 45.5 ns,
  the new one 54.7 ns, and a copy of the load bench saving every gate
  55.8 ns as its shortest gap (an S3 gate, VOUT..VIN) and 62.8-63.8 ns for
  the full-swing pairs, the 62-65 ns of R18.

Fix
  benches/clock.sp keeps the switch gates (the XL devices, ransc_power's
  sizes) and now feeds the OUTH rail the way the core does: the 2:1 level
  of the input behind about 5 kOhm of kit poly resistor (the two branches'
  output resistance), the 76 pF reservoir as MIM and the 5 uA transistor
  sink with 10 pF, so the rail sits at the load bench's output (0.5727 V
  against 0.5738 V at tt). The gate straps, 10 fF a net until the core is
  extracted (R24), are in ransc_drv itself, so both benches carry them.
  OUTH now falls in 3.9 ns at slow (note 22).

  Dead time at the switch gates at half swing, the shortest of the eight
  series/parallel pairs of one branch (cells of commit 6669c4c; the clock
  bench with its 5 kOhm rail as committed after it):

  ====== ================================ ==========================================
  corner clock bench (``signoff sim ...   load bench (scratch copy of load.sp saving
         clock --samples 0``), ns         every gate, from 40 us on), ns
  ====== ================================ ==========================================
  tt     37.02                            37.26
  slow   56.18                            56.23
  fast   21.30                            21.36
  ====== ================================ ==========================================

  The trim codes stay those of benches/trim_codes.csv (tt 4, ss 1, ff 7);
  the clock bench printed 0.989, 1.101 and 1.075 MHz.
