Phase balance lost on mismatch samples
======================================

Seen
  The project's row phase_balance_samples (at most 10 %) on the clock
  bench: at tt sample 3 read 15.33 % and sample 6 13.67 % while the
  corner read 2.63 % (``signoff sim signoff/ransc.toml clock --corner tt``,
  commit ea9d060). On the cells of commit ebf153b (clock centred at
  0.89 MHz) the samples read 2.4-18.7 % at tt (5 of 10 over), and
  6.7-25.7 % at fast (9 of 10 over), with the corners themselves at
  3.5 % and 9.8 % (clock tt and clock fast, runs of those netlists in a
  scratch copy before the commit).

Cause
  CK's duty. Phase 1 follows CK high and phase 2 CK low (note 24), and a
  ring node's high and low times are sums of different stage delays: four
  slow rises against three in a seven-stage ring, each rise ending where a
  minimum-size switch (w = 0.15, l = 0.13 um, threshold sigma about 28 mV)
  trips on a starved ramp. The stages' mismatch does not average out of
  the difference as it does out of the period, and the buffer's first
  stage trips on r7's slow rise with a switch of the same size.

Attempts (scratch copies, clock bench at fast, each on the centred clock)
  1. The ring's weak side at four times the area, two w = 0.6 um devices
     in series, to cut its current's mismatch: worse. The stack moved the
     duty (phase 1 33.7 %, balance 15.95 % at the corner) and the hot clock
     up 5 %, the samples read 2.5-38.5 %, and one sample's untrimmed deck
     failed to run.
  2. The buffer's first-stage switches at four times the area
     (w = 0.3, l = 0.26 um), the step this note first named: r7's heavier
     load slowed the clock 13 % at tt (the search picked code 7, the top,
     at 0.9107 MHz) and the search at ss did not settle (``make trim``);
     no clock bench could run on it.
  3. The buffer's first-stage pull-up at 1.6 times the weak side, not 2.4,
     so that b1 rises later and phase 1 lengthens: fast's corner moved to
     1.91 % and its samples to 1.9-27.6 %, 3 of 10 over, but its cold
     crossings to 11.15 and 10.84 % (1.08 and 1.32 V, 0 C), and the samples'
     sigma grew from 6.2 to 7.9 %. Not taken: it trades the hot end for the
     cold one and leaves the samples over.

Fix
  Open (signoff/pending). Sizing cannot close it at the ring's power: the
  balance has to stop depending on the ring's duty. The remedy worked out
  but not built is a ring at twice the clock followed by a divide-by-two,
  both phases then set by one edge of one node; a three-stage ring at
  2 MHz has about the seven-stage ring's node charge per output period,
  and the divider's nodes come on top of a no-load current that has
  5 nA to spare on the tt samples (note 76).
