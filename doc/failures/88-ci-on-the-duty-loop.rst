CI on the duty loop: two benches refused their records
=======================================================

Seen
  ``bash .ci/run`` in a fresh clone of commit d940fc4 with an empty HOME
  (stopped by hand during the planted faults, once the verdict of the rows
  was known) ended its rows with SIGNOFF ERROR, 23 of 35 items passed:

  - startup_slow at tt: "time does not increase after t=1.2530665e-04";
    the falling-input bench on slow sample 4 likewise after 102.8 us;
  - the falling-input bench at slow and on 7 of its 10 slow samples:
    "never settled", 9 to 11 whole periods before the fall at 40 us.

  Every other row passed, the clock rows on all thirty samples among them
  (phase balance 0.19-4.88 %).

Cause
  Two time points closer than the ten digits that the decks printed
  (1.25 us in 10^10 is 12.5 fs) read alike, which the record reader refuses,
  as at seven digits before (note 63 and commit eb6ed78). With the duty
  loop the CK buffer waits for the loop, and on the falling-input deck the
  slow corner's first phases came at 26.5-28.6 us, so the 40 us before the
  fall held too few settled periods for the output's mean.

Fix
  Every waveform deck prints twelve digits. The fall starts at 55 us, and
  the record and its early stop move with it (210 and 135 us).
