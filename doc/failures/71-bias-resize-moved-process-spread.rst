Larger bias diodes moved the process spread
===========================================

Seen
  Two first attempts at the bias mismatch of note 16, ring-only deck at
  1.2 V, 27 C, each process at its table code (tt 4, ss 6, ff 1; commit
  fcf886b read 1.0143, 1.0035 and 1.0109 MHz), scratch runs:

  - vn and vp diodes and the vn copy at l = 6 um (same W/L, 2.25 times the
    area) and the ring's weak side at w = 0.45, l = 6.4 um: tt 1.0143,
    ff 1.0871 (+7.5 %), ss 0.9706 MHz;
  - the same at l = 4 um with 0.45 um fingers, the ring's weak side at
    w = 0.28 um: tt 0.9744, ff 1.1350, ss 0.8671 MHz, and sigma(f) over
    seeds 1-6 at tt 7.17 % against 6.91 % before.

Cause
  The ring's starving devices and the other copies stayed at l = 4 um with
  0.27-0.3 um fingers. A diode of another finger width or length than its
  copies has a threshold that moves differently with process, so the
  copy's ratio became a process term of its own: ff ran faster, ss slower,
  and the spread grew from 1.01 to 1.31 at the table codes.

Fix
  Area added only in units of the copies' own device: the vn diode and
  its copy as two w = 0.3 um, l = 4 um fingers by 12 in series (W/L kept).
  The trim codes stay where they were (tt 0.9283, ss 0.9193, ff 0.9300 MHz
  at codes 4, 6 and 1, make trim), and the clock moves to the new target
  through the trim diode's units (13 in place of 12), which scale every
  code alike.
