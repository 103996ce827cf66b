Untrimmed reference for the non-overlap generator too slow to start
===================================================================

Seen
  The first untrimmed reference for ransc_nov was a trim-mirror leg of six
  units (Is/3 at the centre code) into its own vn-type diode and, through a
  copy, a vp-type diode, each a stack of 18 w = 0.3, l = 4 um devices so
  that its gate voltage equals the trimmed one at code 4. ``make budget``
  at tt then read 1136.9 nA in all, 856.0 nA of it in the power core,
  against 257.1 nA and -2.7 nA with the cells of commit fcf886b.

Cause
  About 58 um2 of gate (two 18-device stacks and the generator's NMOS
  starving devices) hung on 2.9 nA: at start-up such a node slews for
  tens of microseconds (note 13), so the generator's gates were still
  starved when the budget's window opened at 20 us. Not checked further
  by a run: the cheaper reference below replaced it.

Fix
  The generator's NMOS starving devices mirror the IBIAS diode itself
  (settled by the 50 nA reference, no current added), at l = 8 um like
  that diode's devices; its PMOS starving devices mirror vpfixed, a two-unit
  vp-type diode fed with 3.1 nA by a half-size copy of the input mirror's
  output. At 1.2 V, 27 C (scratch .op of ransc_bias at code 4) IBIAS sits
  at 247.7 mV against vn 246.3 mV, and vpfixed at 869.6 mV against vp
  871.8 mV. ``make budget`` at tt: power core -2.5 nA, as before.
