Phase balance lost on mismatch samples
======================================

Seen
  The new row phase_balance_samples (at most 10 %) on the clock bench at
  tt: sample 3 reads 15.33 % and sample 6 13.67 % (CK duty 38.2 % on
  sample 3), while the corner reads 2.63 % (``signoff sim
  signoff/ransc.toml clock --corner tt``, commit ea9d060). Before, the
  lead's run had sample 6 at 10.67 % (design review R26).

Cause
  Not confirmed by a run. The phases' balance follows CK's duty (note 24),
  and CK's duty is set where the buffer's first stage trips on the slow
  rise of r7, by its minimum-size switches (w = 0.15, l = 0.13 um, a
  threshold sigma of about 28 mV) against its starved pull-up (note 15).

Fix
  Open. Next: a buffer first stage with larger switches (more area on r7
  alone, one node of seven), then the same samples.
