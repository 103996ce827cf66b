The lockout's comparator sits at mid-rail with the bias pin open
================================================================

Seen
  ``make ibias-open CORNER=slow`` (100 us ramp, extracted core, commit
  c496f10): the phases stay off and VOUT at 0.4 uV, but the input draws
  0.37 uA over the last 20 us (0.54 uA at the end of the ramp), and 0.23 uA
  at fast; 8.4 nA at tt. Before the lockout the same deck (5 us ramp, 40 us)
  drew 0.45 nA at slow (note 21).

Cause
  A copy of the deck saving the lockout's nodes (scratch, slow): with no Is,
  VN sits at 0.037 V and VP at 0.11 V below VIN, so the VP mirror that feeds
  det (w = 0.9 um, l = 0.5 um) leaks more than the VN sinks and the off
  device XMNL; det floats to 0.46-0.51 V and the comparator's inverter
  (XMPO, XMNO) conducts through. HOLD stays at VIN because the timer's
  long VP mirror leaks less than its off NMOS, so late stays near 0 V.

Status
  Not mended. With XMPO and XMNO at l = 4 um the same run draws 79 nA and
  late rises to 0.14 V (HOLD still at VIN): a bound on the crowbar, not a
  fix. The fix is a det that is low by construction with no Is: a longer
  VP mirror for det (its on-current must still beat the 3 Is sink, so the
  sink shrinks with it) or a pull-down on det that only a mirrored leg of
  Is turns off; either moves the thresholds, so the start-up benches must
  run again at every corner. Listed in signoff/pending (ibias-open-fast).
