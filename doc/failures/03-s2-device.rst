S2 as a PMOS on 0..VOUT fails at the slow corner
================================================

Seen
  On-resistance bench (one switch at a time, 10 mV across it, tt 1.2 V / ss 0 C
  1.08 V): a PMOS S2 with its well on VOUT and 0.475 V of gate drive at ss
  measured 165 kOhm per 10 um at L = 0.13 um and 104 kOhm at L = 0.5 um, against
  10.1 and 5.8 kOhm for an NMOS with VIN on its gate.

Cause
  At ss, 0 C the PMOS threshold is close to the 0.475 V that a gate swinging
  0..VOUT can give, so the PMOS S2 sits in subthreshold; no width within the
  gate-charge budget recovers a factor of 16 (design review R7).

Fix
  S2 is an NMOS on the full-swing net of its phase (shared with the other
  branch's S4). Only S3, whose terminals never fall below VOUT, takes the
  reduced swing VOUT..VIN (second review of the plan, case 1). The mid-rail
  NMOS switches take L = 0.5 um, where the kit's reverse short-channel effect
  lowers the threshold: 5.8 kOhm per 10 um at ss against 10.1 at L = 0.13 um.
