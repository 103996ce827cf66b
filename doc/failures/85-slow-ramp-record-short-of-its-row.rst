The slow-ramp record ended inside its own row's range
=====================================================

Seen
  The design review, R40: the row startup_slow_t90 allows 100 us after
  the end of the 100 us ramp, but benches/startup_slow.sp ended 60 us
  after it (160 us). A t90 between 60 and 100 us, which the row passes,
  would have left the output unsettled at the record's end, so the bench
  would have failed ("never settled") instead of printing the figure.

Cause
  The record was sized for the settling seen (the output back above 90%
  about 7-8 us before the ramp's end at every corner), not for the row.

Fix
  The record runs to 215 us: the row's 100 us after the ramp's end, plus
  the two 5-period windows at 0.8 MHz (12.5 us) that the settled final
  value needs, and a margin. To spend that time only when it is needed,
  the deck stops at 160 us instead when the output has settled there (its
  two 10 us means within 0.5%, above 0.1 V, and never under 91% of the
  later mean over the last 20 us); ransc/bench.py measures the record as
  before and fails one that stopped before its full length unless the
  output had been above 90% of its final value for those 20 us, so a
  wrong early stop is an error, not a figure. ``make ramps`` runs its
  cases to their own ends, without the stop.
