Both phases driven during a slow input ramp
===========================================

Seen
  Design review R27: from an input ramped in 100 us at slow, series and
  parallel switches of one branch were driven on together for 5.3 us while
  VIN passed 0.6-0.67 V, and the input drew 23 uA on average (35 uA peak)
  there. Every bench ramped the input in 5 us, so no row saw it.

Cause
  The power-up hold of ransc_nov (note 21) kept the phases low through a
  74 fF MIM from hold to VIN and a MOS capacitor from hb to VIN, which ride
  the ramp: about 16 nA of coupling on a 5 us ramp, 80 pA on 1 ms. Its latch
  released as soon as a few nA of Is flowed, whatever the input; on a slow
  ramp the bias is up long before the drivers can swing rail to rail, and
  the coupling that held hold high on the fast ramp is gone.

Fix
  An undervoltage lockout, cells/ransc_uvlo.spice, drives the NOV's hold
  (HOLD, a new port of ransc_nov); the keeper latch, its Is/4 leg, the MIM
  and the MOS capacitor are gone, and the rail-fed pull-downs and the
  interlock on the phases stay. A PMOS diode to VSS on about Is/20 sets a
  reference; a PMOS switch from a mirrored few-Is source, gated by that
  reference, pulls det up against a sink of about Is/4, plus 3 Is while
  det is low (the hysteresis). The input must pass the diode's Vsg plus the
  switch's, a threshold of two PMOS thresholds that tracks what the clock
  path and drivers need. With no Is nothing pulls det up and HOLD stays at
  VIN.

  Thresholds (the block with ransc_bias alone, input ramped 0 to the corner's
  level in 400 us and back, scratch deck outside signoff, schematic, commit of
  this note): rising 0.95 V at ss 0 C, 0.87 V at ss 70 C, 0.77 V at tt, 0.61 V
  at ff 0 C, 0.49 V at ff 70 C; falling 0.71, 0.59, 0.56, 0.45 and 0.30 V.
  The slow corner runs at 1.08 V, 0.13 V above its rising threshold.

  The process and temperature spread is that of the PMOS threshold: a
  switch at l = 2 um gave 0.86 V at ss 0 C but only 0.30 V at ff 70 C; at
  l = 8 um (less current density, so more of the threshold is a fixed
  n Ut ln term) 0.95 and 0.49 V.

Figures
  See note 52 for the timer that the first cut lacked, and the README of
  the rows for the start-up runs.
