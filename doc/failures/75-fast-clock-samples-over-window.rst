Clock of a fast mismatch sample over 1.2 MHz
============================================

Seen
  The project's row clock_samples on the clock bench at fast: sample 6
  reads 1.2012 MHz against at most 1.2, the corner itself 1.0874 MHz
  (``signoff sim signoff/ransc.toml clock --corner fast`` on commit
  611bab7). At slow every sample held (0.862-1.080 MHz, same commit).

Cause
  Where the codes sit in the window. The trim search put ff's code 1 at
  0.9292 MHz (1.2 V, 27 C), 1.1% under the 0.94 MHz target; from there
  the fast corner's own supply and heat add 17% (1.0874 MHz) and sample 6
  adds 10.5%, which leaves nothing of the 29% of room to 1.2 MHz. The low
  end had more room: the lowest sample at tt 0.855 and at slow 0.862 MHz
  against 0.8 (commit ea9d060 and 611bab7).

Fix
  The whole clock moved down, the codes kept. First try (scratch): the
  ring's weak side at l = 4.12 um (3% longer than a vp-diode unit) and the
  target 0.91 MHz gave codes tt 4, ss 6, ff 1 at 0.9089, 0.8985 and
  0.9135 MHz and fast's samples 1.0062-1.1830 MHz, met, but the no-load
  current on the tt samples still missed (note 76). Taken: l = 4.24 um
  and the target 0.89 MHz, codes unchanged at 0.8905, 0.8790 and
  0.8990 MHz (``make trim``); fast's samples read 0.9918-1.1654 MHz
  (clock fast, a run of the netlists committed as ebf153b, before that commit). The spare to 1.2 MHz is
  now 2.9% at fast; the low end's is named in doc/clock.rst, section
  Trim target.
