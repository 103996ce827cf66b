Duty loop: the pump's charge per period is not its current times its time
=========================================================================

Seen
  Open-loop runs of the generator with its control node held by a source
  (scratch deck: bias cell, generator, both drivers, an ideal 50 % CK at
  0.9 MHz; tt), average current taken from the node at the control voltage
  where the two phases' widths agree (0.87 V):

  - sink switched at the rail (8 x w = 0.15, l = 8 um on IBIAS, 3.15 nA by
    .op, 3.24 nA when always on in the same transient) and source switched
    at the rail (2 x w = 0.3, l = 4 um on VPFIXED): 0.83 nA net sink; the
    sink alone 2.51 nA against 1.43 nA from its current and its time;
  - both switched next to the control node: 0.93 nA net sink;
  - both stacks always on and steered to a dump when idle (the sink from
    VIN through an NMOS on fb1, the source to VSS through a PMOS on P2):
    0.28 nA net sink.

  Closed loop with steering (scratch clock deck): slow -4.6 % settled,
  tt -9.3 % at 44 us and still moving, fast sample 3 -32.7 % (24.13 %
  without the loop). The preset to VPFIXED while HOLD is high, through an
  NMOS, left the node at 0.51 V at tt (VPFIXED 0.87 V) when HOLD fell.

Cause
  Charges of a few tenths of a fC a period against a pump packet of about
  1.5 fC (3 nA for 0.5 us): the long sink stack's inner nodes are reset
  every period and refilled from the control node (about 1.2 fC); the
  source's dump node swings between the control voltage and |Vtp| above
  VSS. An NMOS passes VPFIXED only up to HOLD less its threshold.
  Beside these offsets, the up current mirrors VPFIXED, whose own 2.4 um2
  diode sets the ratio of the two currents: sigma 5.1 % over 30 tt seeds
  (scratch .op), 5.1-5.6 % whatever the pump devices' area (2.4 to 38 um2),
  against 1.9 % with a PMOS diode of its own fed by a copy of IBIAS.

Fix
  Open. Needed together: dump nodes held at the control voltage, or pump
  packets ten times the parasitic charge; an up current with its own diode
  (preset while HOLD is high so that it starts in time); a preset that
  passes VPFIXED. phase_balance_samples stays on the pending list.
