CT over the input through the falling input: the top plates' keepers
====================================================================

Seen
  CI on commit cadbb37: through the input's fall to 0.2 V at slow, CT rode
  0.308 V over VIN (0.292-0.317 V on the slow samples, 9 of 10 over the
  0.3 V of rows fall_ct_over_vin and fall_ct_over_vin_samples). Note 84
  found the cause: once the lockout holds the phases, the flying capacitor
  that was last in series follows the falling input only through S1's
  drain junction into its well at VIN.

Fix
  A path for CT to VIN while held: ransc_hold, a PMOS keeper (0.5/0.13 um)
  from each branch's CT to VIN with its gate kg at VSS while held, so
  that CT above VIN is the source of a channel with the whole input of
  gate drive. The core's CT nets are pins of ransc_power now (CTA, CTB:
  the labels already on the CT straps; ``signoff run
  signoff/ransc_power.toml`` SIGNOFF PASS with them, LVS matched). The
  keepers count as series-phase switches of their branches wherever the
  benches read the phases' overlap (startup, startup_slow, fall, the IBIAS
  pin open), so the order of kg against S3 and S4 is held by the same rows.

  The order took five tries (``signoff sim signoff/ransc.toml fall`` at
  each corner, ``--samples 0``, in a scratch copy of the project):

  1. kg from an inverter of HOLD: CT 0.131 V over VIN at slow, but the
     keepers overlapped S3 and S4 for 3.1 ns at slow and 6.8 ns at tt, at
     the release (the first phase before the keepers were off) and at the
     hold.
  2. kg's fall on a 30 fF PMOS gate capacitor, and the non-overlap
     generator held by HOLDK = not (hb and kg) instead of HOLD, so that it
     is released only once the keepers are off: 0.53 ns at slow, but at
     the hold the drivers take S3 and S4 off slowly at a low input (14 ns
     after HOLD at tt at 0.56 V, 50-55 ns at fast at 0.29 V, where GH falls
     through XM3N on VIN - VOUT) and kg fell first: 4.3 ns at tt, 37 ns at
     fast. A MOS gate is hardly a capacitor at 0.3 V.
  3. kg's fall on a sink from VN (about Is/3), no capacitor: no overlap at
     slow and tt, 27 ns at fast, where kg fell in 29 ns.
  4. The same sink into a 54 fF MIM: at slow the bias starves as the input
     falls and kg never came down: CT 0.307 V over VIN again.
  5. Kept: kg's fall through a long NMOS (0.15/8 um, gate HOLD) into the
     54 fF MIM, whose current falls with the input as the drivers' does:
     kg passes half the input 30, 44 and 97 ns after HOLD at slow, tt and
     fast, after S3 and S4 are off; the NAND's kg leg at 0.15/8 um puts
     HOLDK's fall, and so the first phase, after the keepers are off at
     the release.

Figures
  ``signoff sim signoff/ransc.toml fall --corner slow`` (the corner and its
  ten samples) and ``--corner tt`` and ``--corner fast`` with ``--samples 0``,
  on the kept cell (scratch copies of the commit that adds it): CT over VIN
  0.130 V at slow (0.122-0.137 V on the samples), 0.087 V at tt and 0.040 V
  at fast, against 0.308, 0.181 and 0.078 V in CI on commit cadbb37; no
  overlap anywhere, the keepers counted; the shortest dead time of the
  record is now a keeper's against the first phase after the release,
  5.03 ns at slow (4.76-5.27 ns), 3.70 ns at tt, 8.59 ns at fast (it was
  25-33 ns between the switches alone); CB at least -0.1332 V at slow
  (-0.1384 V), -0.1265 at tt, -0.2060 at fast; recovery 1.90 us at slow
  (0.95-2.86 us), -1.14 at tt, 6.38 at fast. ``startup_slow`` at slow and
  fast and ``startup`` at tt (the first version of the cell for the
  latter): no overlap, CT at most 0.0064 V over VIN. ``noload`` at tt with
  the first version: 0.3614 uA against 0.3609 uA in CI on cadbb37.
