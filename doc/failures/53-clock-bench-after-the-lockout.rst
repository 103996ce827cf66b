The clock bench ran out of periods after the lockout
====================================================

Seen
  ``signoff sim signoff/ransc.toml clock --corner tt --samples 0`` with the
  lockout's timer (note 52): "never settled: record has 5 whole periods,
  needs at least 6" at tt and at both 0 C crossings; at 70 C it ran. The
  first phase-1 edge came at 13.7-15.4 us of the 20 us deck (2 us ramp).

Cause
  The timer charges on a mirror of VP, and VP is the last bias node to
  settle (about 11-12 us at tt on the 5 us ramp). The old hold released at
  about 8 us. A timer on VN released at once (0.29 V on the 5 us ramp at
  tt): with Is small, det floats up and nothing held late (scratch copy of
  the start-up deck).

Fix
  benches/clock.sp stops at 35 us instead of 20 us, so the clock path runs
  about 20 periods after the release. This costs about 75% more on the clock
  deck (one of the clock bench's six runs a point); the model bench's clock
  runs read the same deck.
