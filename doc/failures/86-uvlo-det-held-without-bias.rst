The lockout's comparator held off while there is no bias
========================================================

Seen
  Note 54 left open: with the IBIAS pin open, det floated to 0.46-0.51 V
  at slow and the lockout's comparator inverter (XMPO, XMNO) conducted
  through; ``make ibias-open CORNER=slow`` drew 0.080 uA (commit c6ab940,
  extracted core, 100 us ramp, mean of the last 20 us), while the phases
  stayed off. The design review, R41, read the same, and found three
  comments of the cell that did not tell the truth: the sink XMNB is about
  Is/8, not Is/4 (twelve devices at a quarter of the VN diode's width and
  twice its length); the timer is a fixed charge of Is, which releases
  after about 60 us even at 10% of IBIAS, not a check that Is has come
  up; and XMNC's 30 fF holds only while late is past its threshold.

Cause
  The off device XMNL (gate at VSS) was the only pull-down on det with no
  Is, and the VP mirror's leakage into det out-leaked it (note 54).

Fix
  XMNL's gate moves from VSS to nobias, the node of note 77 that leakage
  lifts to 0.87-1.07 V while the pin carries no current and an NMOS on the
  pin holds under 4 mV once it does: with no bias det is held low and the
  comparator's output stays at VIN with its NMOS off; with bias XMNL is
  off as before, the same device, so det's leakage balance and the
  thresholds are unchanged. The comments say what the devices do.

Figures
  ``make ibias-open`` on commit 46acd3c (extracted core, 100 us ramp,
  mean input current over the last 20 us of 140 us): slow 0.0000483 uA
  (48 pA, against 0.080 uA), no overlap, VOUT 0.4 uV.
