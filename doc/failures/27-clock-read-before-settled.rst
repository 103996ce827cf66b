Clock read before it had settled
================================

Seen
  At fast the clock bench printed 1.1557 MHz while its own last periods
  read 1.1747, 1.1757 and 1.1764 MHz, and the whole converter at fast
  1.175 MHz (design review R25). The trim search read ff code 1 at
  1.0004 MHz against 1.0108 once settled.

Cause
  The clock bench, the trim search and the model's clock fit called the
  clock settled when the mean level of a phase over three periods moved by
  less than 2 %. That level follows the duty, which holds still while the
  period is still relaxing with the bias: the rule passed about 10 us after
  the ramp, and the decks ended 20-24 us after it. The clock deck run to
  60 us outside signoff (benches/clock.sp, schematic clock path, commit
  fcf886b's cells) shows the period settling within 0.2 % only at 18.7 us
  at fast (ff, 1.32 V, 70 C, code 1: 1.1777 MHz settled) and 21.6 us at
  slow (ss, 1.08 V, 0 C, code 6: 1.0291 MHz); the ring-only deck at 1.2 V,
  27 C at 19.2 us (ff, code 1: 1.0109 MHz) and 20.7 us (ss, code 6:
  1.0035 MHz). Those runs were design decks, not kept.

Fix
  Settling is judged on the period itself (ransc/measure.py
  settled_period_start): successive means of three periods within 0.2 %,
  from the first window after which every later pair agrees; a clock that
  has not settled by the end of its record fails the bench. The ring deck
  now ends at 34 us and the clock deck at 32 us, about ten periods after the
  slowest settling seen. The known-answer test is a clock whose period
  relaxes exponentially at a constant 50 % duty (tests/cases/clock_relax.txt):
  the old rule called it settled after three periods, 2.7 % slow; the new
  one at period 35, within 0.3 % of its last period.
