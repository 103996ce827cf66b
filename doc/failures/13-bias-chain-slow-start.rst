Three-mirror bias chain slow to start
=====================================

Seen
  The first version of the new bias (note 11) with the trim units as two
  l = 4 um PMOS in series, 18 diode units and Is = 6.25 nA at code 4 left VP
  13.8 us and VN 11.4 us from settling within 5% after VIN passed 0.8 V, at
  ss, 0 C, 1.08 V with the ring and the non-overlap generator as load (5 us
  input ramp, scratch transient). The first cut settled in 1.7 and 4.2 us
  there; the plan allows 10 us (R1).

Cause
  The current now passes three mirrors, IBIAS to vt to VN to VP, and each
  gate node slews from its rail at the nA that feeds it: vt, about 47 um2 of
  PMOS gate, took 6.1 us on 6.25 nA; VN and VP, loaded by the ring and the
  non-overlap generator, each took 2.5-5 us more on Is alone.

Fix
  Trim units of one l = 4 um PMOS (half the gate area; Vsg still 154 mV or
  more at ff, 70 C), and Is raised to 9.4 nA at code 4 with a VP diode of
  3 x 2 units, so one ring unit still carries 6.25 nA (2/3 Is) and the ring
  keeps its speed. VN then settles in 6.4 us and VP in 8.1 us at ss, 0 C,
  1.08 V (tt, 1.2 V: 5.3 and 6.1 us). The matching cost: the trim diode
  (12 units, 7.2 um2) and base leg (14 units, 8.4 um2) are the largest terms
  of the clock's mismatch (doc/clock.rst).
