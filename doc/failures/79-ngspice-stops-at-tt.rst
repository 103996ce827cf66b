ngspice stops on some whole-converter runs at tt
================================================

Seen
  Three runs at tt on the extracted core stopped with "Timestep too
  small ... trouble with node vin": ``make loadline`` at 2 uA (commit
  ccf2d1d) and ``make records`` at 20 uA (commit 9d47635), both at the same
  instant, 17.4887 us after the 5 us ramp began, and ``make ramps``' 1 ms
  ramp at 785.488 us (commit ebf153b), again at the same instant when the
  deck was rerun with the integration order held at 2. The same decks at
  1, 5, 10 and 15 uA, and at slow and fast, ran.

  Later runs stopped the same way elsewhere: ``make ramps`` on commit
  d1d0609 at fast, the 1 us ramp, at 12.7146 us; and in scratch copies of
  the clock bench with trial non-overlap generators (note 74), three of the
  ring-only decks at fast, 0 C.

Cause
  Not found. What the runs show: the 2 uA deck cut to 18 us stops in 15 s
  at the same instant, where the lockout's HOLD falls through 0.86 V and
  the generator's output stacks charge; a ring-only deck stopped at the
  same release, and another at an ordinary CK edge. Up to the failing
  point ngspice took its full 2 ns steps, so the step collapses at once,
  not over a stiff stretch, and holding the order at 2 (above), gmin at
  1e-10 or itl4 at 100 fail at the same instant. Anything that moves the
  trajectory passes that instant: trapezoidal integration, reltol 1e-3,
  a 1 ns maximum step, 2 fF on HOLD, 0.5 fF on the generator's stack
  nodes, 10 fF on VIN, rshunt. Counted over ramps of slightly different
  length (the ring-only deck at fast, 0 C, 1.32 V with its ramp at 34
  lengths from 0.90 to 1.59 us, and the tt 2 uA deck at 15 lengths from
  4.90 to 5.18 us, scratch copies): 3 of 49 stopped as they are, 0 of 49
  with 2 pF on VIN and 4 of 49 with rshunt at 1e13 Ohm; a run of the
  clock bench with 2 pF on VIN still stopped once. So it is a rare event
  of the simulator along these circuits' trajectories, a few per cent of
  the decks, that no option tried removes; none of these decks shows a
  failing circuit up to its stop.

  The bare input (about 7 fF behind the 10 Ohm, note 87) was the first
  suspect: the first S1 turn-on draws 637 uA at 17.472 us, beside the
  stop. With the input's decoupling in the top cell (16.9 pF of MIM,
  commit b38489f) the same count, in scratch copies on that commit (the
  ring-only deck at fast, 0 C, 1.32 V at 34 ramp lengths from 0.90 to
  1.59 us; the tt load deck at 2 uA at 15 lengths from 4.90 to 5.18 us;
  two runs at once, each run once with no rerun), stopped 1 of 49: the
  load deck with the 4.90 us ramp, at 17.4392 us, "trouble with node
  vin", again at the first turn-on. The same deck with one ideal 16.9 pF
  in place of the two MIM units (and so without their 55 mOhm series
  resistance) stops at the same instant. So the stop is not the input
  node's stiffness: a capacitor there moves the trajectories, as the
  options above did, and the stops stay a rare event (3 of 49 bare,
  1 of 49 decoupled). The six load decks of ``signoff sim`` at tt and
  fast on commit 0533c32, among them fast's at 1.08 V that stopped in CI
  on 5bfea5c, ran without a rerun.

Fix
  Nothing tried removes it from a trajectory, and each change only moves
  it, so the benches take the one that moves it least: ransc/bench.py runs
  a deck whose time step collapsed once more with trapezoidal integration
  (an option line before its .end) and keeps the first log as
  NAME.gear.log beside the deck, which now ends with that option; a deck
  that stops again fails. The bench prints nothing about it, since signoff
  reads a bench's output as its figures: CI on commit 40ee92e, which said
  it on stderr, refused that line. CI on commit 5bfea5c had failed on the
  stop itself: the load bench at fast, 1.08 V stopped at 13.97 us and left
  vout_low_input unmeasured; on 40ee92e the same deck ran to its end with
  trapezoidal integration. The decks that CI reran so are listed in the
  README. Before this, the make targets kept a stopped run as a row that
  says so; those rows stay in the records made before it
  (doc/load_corners.csv, doc/ibias_range.csv).

  The design review, R38, asked for the rerun to go once the input's
  decoupling left no stop. One of the 49 decks still stops with it
  (above, commit b38489f), so the rerun stays: a stopped deck that runs
  with trapezoidal integration gives its figures, one that stops again
  fails. Dropping the rerun would make about one run in fifty fail CI by
  chance, not by the circuit. It stays on the pending list as
  ngspice-stops.

  Later, two decks stopped under trapezoidal integration too: the
  falling-input deck on a slow sample with its input bare (commit 46acd3c,
  doc/failures/84), and a scratch clock deck on fast seed 8 of a duty-loop
  version with two PMOS in series in each steering switch, whose middle
  nodes float while off (since replaced; doc/failures/80). Of the scratch
  clock decks of that version, 5 of 23 stopped under gear; of the version
  built, 2 of 33 did, and both then ran with trapezoidal integration. So a
  deck that stops under both now runs a third time, gear again with a
  1 ns maximum step on its .tran line (the step note 79 found moves a
  trajectory past its stop), its two stopped logs kept as NAME.gear.log
  and NAME.trap.log; a deck that stops all three ways fails.
