The input pin had no decoupling
===============================

Seen
  The design review, R38: behind the benches' 10 Ohm the input node VIN
  carried only its devices' own few femtofarads (about 7 fF), so every S1
  turn-on drew its charge straight through the source. On the tt load
  deck at 2 uA (scratch copy of the load bench on commit c6ab940, 5 us
  ramp) the first turn-on after the lockout's release draws 637.4 uA at
  17.472 us, about 7.7 pC over some 20 ns, where the ngspice stops of
  note 79 sat (17.4887 us); in steady state at 5 uA each S1 turn-on
  draws about 0.33 pC in a spike 0.36 ns wide at half height, 360 uA at
  its peak, and VIN moves 3.60 mV peak to peak in a period. No user's
  supply reaches a pin with nothing but a resistor, and the specification
  promises no external component, so the benches ran a case that does not
  occur.

Cause
  The top cell was wiring only: the macro had no decoupling of its own and
  the datasheet asked none of a user.

Fix
  The input's decoupling is on chip, in the top cell (cells/ransc.spice):
  two 75 x 75 um cap_cmim units from VIN to VSS, 16.9 pF in 11,250 um2
  (about 10% of the drawn core's 0.117 mm2; core and decoupling together
  0.129 mm2 against the 0.15 mm2 target). Sized from the spike: from a
  supply that cannot follow a 0.4 ns edge the units alone hold an S1
  turn-on's 0.33 pC to about 20 mV, 1.6% of VIN; one unit (8.4 pF) would
  leave 40 mV, and the 2 pF that note 79 tried 165 mV. With 5 nH of
  supply in series with the 10 Ohm (scratch runs of the load bench at tt,
  5 uA, commit 0533c32) the pin moves 12.4 mV bare, 22.4 mV with one 2 pF
  unit, which rings with the 5 nH, and 7.9 mV with the 16.9 pF, whose
  17 Ohm the 10 Ohm nearly damps: a small capacitor is worse than none.
  An external capacitor would sit behind that inductance and leave the
  spike on the pin, and the specification promises no external
  component; so the decoupling is the macro's own. The bottom plate
  sits on VSS, so its plate parasitic to the substrate costs nothing. A
  capacitor carries no mean current, so the no-load current and the
  efficiency are unchanged (0.3555 uA and 83.76 % at tt, ``signoff sim``
  noload and load on commit 0533c32, against 0.3575 uA and 83.70 % in CI
  on 9d851a7). Behind the benches' 10 Ohm the units cut VIN's ripple at
  5 uA, tt, from 3.60 to 2.81 mV (the datasheet, section Input
  decoupling). The decks that wire the blocks without the top cell
  (benches/ring.sp, clock.sp, budget.sp, core.sp) carry the same two
  units, and a test holds every deck that builds the input to them.

  The decoupling did not end the ngspice stops: 1 of 49 decks still
  stopped, at the same first turn-on (note 79).
