No-load current of a tt mismatch sample over 0.4 uA
===================================================

Seen
  The project's row noload_samples (at most 0.4 uA on the tt samples):
  sample 9 reads 0.4079 uA while the corner reads 0.3715 uA
  (``signoff sim signoff/ransc.toml noload --corner tt`` on commit
  611bab7); the others lie within 0.347-0.382 uA.

Cause
  The clock. Sample 9 runs at 1.027 MHz against the corner's 0.909 MHz
  (its phase-1 gate edges in the bench's waveform, on the first try of
  note 75), 13% faster, and about 0.27 uA of the no-load current (plate
  loss, drivers, ring and generator edges) scales with the clock.

Fix
  The lower clock of note 75: with the first try (l = 4.12 um, target
  0.91 MHz) sample 9 read 0.4009 uA; with the one taken (l = 4.24 um,
  target 0.89 MHz) 0.3950 uA and the corner 0.3601 uA, 37 nA under the
  0.3975 uA of commit d44427b (noload tt, a run of the netlists committed
  as ebf153b, before that commit).
  The clock's mismatch itself (sigma 6% at tt) is the open cause; its
  pending row is clock-mismatch-sigma.
