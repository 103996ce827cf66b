The lockout released on an unsettled bias
=========================================

Seen
  The first cut of ransc_uvlo (note 51) on the start-up bench at tt, 5 us
  ramp (signoff sim startup --corner tt, extracted core): 4.7 ns and then,
  with a smaller mirror on VP, 6.4 ns of phase overlap, S1 of branch A
  just past half swing while S3 and S4 of the same branch were on, at
  5.1-7.8 us. The 100 us ramp showed none at tt, slow and fast.

Cause
  The lockout compares currents that are all ratios of Is, so its threshold
  falls with Is by about two n Ut ln terms: with Is at 1% of its final value
  it fell to about 0.4 V. On the 5 us ramp at tt VN was at 0.03 V (0.25 V
  settled) when VIN passed 0.77 V, HOLD slid down through mid-rail from
  4.2 us on and released the phases while VP lagged (0.13 V of Vsg against
  0.33 V settled); the NOV's dead time then goes negative. The old hold
  released later (8 us) because its release leg had to beat a keeper of a
  fixed current.

Fix
  A timer after the comparator: once det is high, late charges on about
  Is/3 into an NMOS capacitor of about 30 fF to VSS, and HOLD falls when
  late passes its inverter's trip, latched by a PMOS that pulls late to
  VIN; det falling resets late at once through a rail-fed NMOS. The wait
  is a fixed charge of Is, so it is long when Is is small and a few us
  once Is is up; on a slow ramp it only adds those few us. The capacitor
  is to VSS and does not ride the ramp. At tt on the 5 us ramp HOLD now
  stays at VIN until 15.5 us, with VN and VP settled, and falls in one
  edge (scratch copy of the start-up deck saving HOLD, VN and VP).
