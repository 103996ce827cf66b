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
  ``make ibias-open CORNER=...`` on commit be21167 (extracted core, 100 us
  ramp, mean input current over the last 20 us of 140 us): slow
  0.0000480 uA (48 pA, against 0.0795 uA on commit c6ab940), tt
  0.0014 uA (0.0016 on a919a5d), fast 0.0614 uA; no overlap, VOUT at most
  0.27 mV. Fast is 11.9 nA worse than the lockout of commit c6ab940 in the
  same deck (0.0495 uA, scratch run of that cell): at ff, 70 C with no
  bias VP floats only 0.14 V under VIN and XMPU leaks; det used to float
  up to VIN on that leakage, and is now held low, so the leakage flows
  through XMPS into XMNL (bias and lockout alone, scratch: 17.4 against
  7.1 nA). Holding det high instead would cost nothing there, but needs a
  node that is low while there is no bias, which the cell does not have.
