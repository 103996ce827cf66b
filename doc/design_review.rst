Design review of the plan
=========================

The architecture plan was reviewed once before design work by reviewers who
had no part in it (findings R1-R12), and a second time from the plan and the
specification alone (cases S1 and S2). Each finding is kept here with its
failing case, the fix taken in this design, the test or run that covers it,
and its status. Statuses name the run that gave them. RUN is the first
converter's sign-off run (``signoff run signoff/ransc.toml`` on commit 98e28f9,
schematic of all five blocks with estimated loads); SIM is ``signoff sim
signoff/ransc.toml BENCH --corner C --samples 0`` on commit e99f3a9 (the
revised clock path on the extracted core); CI is ``bash .ci/run`` in a fresh
clone of commit 5704465, the run the README's table takes (SIGNOFF PASS for
both configurations; 23a07bf, before the trim_order row, gave the same
figures); MODEL is ``signoff sim signoff/ransc.toml model --corner
tt --samples 0`` on commit 5af8604, which gave the same model figures as CI. Figures from a design deck not kept in the project are marked so; they
are design estimates, not sign-off figures.

First review (R1-R12)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 24 18 26

   * - id
     - severity
     - failing case
     - fix taken here
     - covered by
     - status
   * - R1
     - serious
     - Mirror diodes sized for 1.5% sigma load VN with 3-4 pF; at 12.5 nA it
       charges for 80-110 us.
     - Matching area in the few diodes (2 x 2 composites of the starving unit);
       starving devices stay small. VN carries about 0.5 pF by gate-area
       estimate, VP 0.3 pF.
     - clock_mismatch row (10 samples, tt); startup bench at slow.
     - clock_mismatch met, 0.919-1.061 MHz over 10 samples (RUN). Start-up at slow: t90 8.8 us (RUN). A design deck not kept in the project gave VN settled 7.3 us after VIN passes 0.8 V at ss, 0 C, 1.08 V; no project bench measures it yet.
   * - R2
     - serious
     - A window that opens while VN still rises measures a slow clock and a
       low no-load current: a false pass.
     - ``measure.settled_start``: windows start only after two successive
       5-period means agree within 0.5%; a run that never settles raises and
       prints no figure (ransc/bench.py exits non-zero).
     - tests/test_measure.py (a ramp that never settles must fail); load,
       noload rows.
     - Test passes (make test). The benches report only from settled windows (RUN).
   * - R3
     - serious
     - Equal P/N starving gives f ~ Is / (C (VIN - Vx)): +25% at slow, -17% at
       fast on one code; the linear trim's 9% step uses up the window.
     - Ring starving ratio k = 3 (PMOS side weak); trim Is = Iu (14 + code),
       step 7.1%; target 1 MHz at 1.2 V, 27 C. k = 3 was picked from a design
       deck's sweep of k (not kept); at k = 4-5 the supply term fell to about
       +-6% but temperature then moved f 8-10%.
     - clock_freq row, three corners; ``make sweeps`` (doc/clock_sweep.csv);
       crossings run.
     - clock_freq met at the three corners, 0.991-1.102 MHz (RUN). The +-10% target over supply and temperature at one code is not met (``make sweeps`` on commit 98e28f9, ring-only deck, nominal devices, doc/clock_sweep.csv): tt -8.4% to +13.4%, ss -6.3% to +9.5%, ff -15.3% to +61.1% (the bias current rises steeply at ff, 70 C); the ff crossings at 1.08 V, 70 C (1.349 MHz) and 1.32 V, 0 C (0.709 MHz) leave the 0.8-1.2 MHz window. Listed in signoff/pending (clock-law).
   * - R4
     - serious
     - Wide starving devices make the node between starving device and
       inverter larger than the output node: charge sharing speeds every
       code to 1.3-1.7 MHz.
     - Starving devices 0.3-0.9 um wide at L = 4 um; inverter devices minimum;
       f follows the code.
     - The trim search checks that f rises with the code (ransc/trim.py,
       ``check_monotonic``, tested); clock_untrimmed row.
     - f rose with the code in every search (the clock bench fails otherwise; RUN); ``make trim`` measured tt 0.990/1.046/1.102 MHz at codes 4/5/6, ss 0.941-1.203 MHz over codes 0-4, ff 0.713-0.838 MHz over codes 4-7 (benches/trim_codes.csv).
   * - R5
     - minor
     - NOV gates at the ring's current give about 210 ns of dead time.
     - NOV gates on their own starving ratio: PMOS about 15 Is, NMOS about 10 Is
       (l = 4 copies of the VN diode's unit), feedback stages about 21 and 14 Is.
     - nonoverlap_mismatch row; the clock bench prints nonoverlap_ns at every
       corner.
     - Clock bench at the switch gates (SIM): 46.4 ns at tt, 28.6 ns at slow, 78.1 ns at fast; 40.3-92.4 ns over the supply and temperature crossings. Above the plan's 60 ns at fast (signoff/pending dead-time-spread); nonoverlap_mismatch is judged in the sign-off run.
   * - R6
     - serious
     - The no-load sum has no room for driver crowbar, inner stages or the
       flying capacitors' plates; realistic total 355-410 nA.
     - S3's gate swings VOUT..VIN (OUTH net); weak first driver stage; small
       switches; Cfly 21.6 pF with its bottom plate on CB, Cres with its bottom
       plate on VSS. Per-block currents from a transient below.
     - noload_current row (tt).
     - noload_current met, 0.3975 uA at tt on the extracted core (SIM), 2.5 nA to spare (doc/failures/41). ``python3 -m ransc.budget tt build/extracted/ransc_power.spice`` on commit e99f3a9 before S2/S3 were narrowed: bench bias 50.0, bias 25.6, ring 49.9, NOV 55.4, drivers 44.8 + 46.5, power core 135.4 nA, 407.6 nA in all. (The first cut's 349.1 nA came from ``make budget`` on commit 7065f03, schematic.)
   * - R7
     - serious
     - At slow the mid-rail switches see about 0.59 V of gate drive against a
       threshold of 0.58 V plus body effect.
     - On-resistance bench first; S2 and S3 are NMOS at L = 0.5 um (lower
       threshold): 5.8 kOhm per 10 um at ss, 0 C against 10.1 at 0.13 um.
       A PMOS S2 was 16 times worse there (doc/failures/03-s2-device.rst).
     - vout_low_input and function_corners at slow.
     - vout_low_input 0.511 V and function_corners 0.946 at slow (RUN).
   * - R8
     - serious
     - At the first parallel phase a strong S3 and a weak S4 drag CB below
       ground into the substrate.
     - S4 (1.5 um at 0.13 um, full drive, ~4 kOhm) out-pulls S3 (3 um at
       0.5 um, ~15 kOhm). Guard ring round CB's N+ when drawn.
     - The project's rows startup_cb_min (>= -0.3 V) and startup_ct_over_vin
       (<= 0.3 V), every corner.
     - startup_cb_min -0.197 V at slow, -0.117 V tt, -0.094 V fast; startup_ct_over_vin at most 0.0011 V (RUN). The guard ring waits for the layout (signoff/pending).
   * - R9
     - minor
     - Ripple at 0.8 MHz, 0.9x C and 150 ns dead time is 32.8 mV.
     - Dead time 20-60 ns; Cres 76 pF, more than planned, because the plan's
       ripple formula counted Cres twice (doc/failures/02-ripple-estimate.rst).
     - ripple row, three corners.
     - ripple met, 15.8-16.4 mV over the corners (RUN).
   * - R10
     - minor
     - An ideal 50 nA into IBIAS at VIN = 0 forward-biases the bias and never
       exercises its start-up.
     - Every bench hangs IBIAS on the ramping input node: zero at 0 V, full
       from 0.8 V.
     - startup row (t90) at every corner.
     - t90 12.5 us at tt, 14.8 us at slow, 7.1 us at fast (SIM). VN and VP settle 6.4 and 8.1 us after VIN passes 0.8 V at ss, 0 C, 1.08 V (design deck of doc/failures/13, not kept).
   * - R11
     - minor
     - The runs the plan implies take 115-200 CPU-minutes.
     - Short ring-only trim search (four runs), clock bench without the power
       stage, the faults aimed at short rows.
     - CI wall time, stated in the README.
     - See R19 and R23.
   * - R12
     - minor
     - A single-branch model update gives VIN/2 - I/(4 Cf f), 26 mV off the
       interleaved circuit.
     - model/ransc.sv moves both branches in every phase, each sharing charge
       with the reservoir and the load capacitance through its switches'
       resistance RSW(VIN) (the earlier model shared at once and lowered the
       output by an offset R_FSL); the plate parasitics and the quiescent
       charge are counted.
     - model_vout row (the model bench, ransc/model.py); model/tb_ransc.sv
       checks the steady state against the exact closed form at RSW = 0 (and
       the limit VIN/2 - I coth(1/(4 f RSW Cf)) / (8 Cf f) at a large
       reservoir), and fails on the two planted model bugs (a single-branch
       update, Cfly counted twice; tests/test_model.py).
     - Met: model_vout 0.29 mV at tt (MODEL, CI); the testbench passes and
       fails on both planted bugs (make test in CI); the model fault (the top
       cell's S1 gate pins swapped) caught by model_vout, 102 mV (CI).

Second review (S1, S2)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 16 24

   * - id
     - failing case
     - fix taken here
     - covered by
     - status
   * - S1
     - With one true and one complement net per phase, S3 and S2 can't take a
       reduced swing, and full swing costs 180 nA of gate charge.
     - Each phase has three nets: G (0..VIN) for S2 and the other branch's S4,
       GB (VIN..0) for S1, GH (VOUT..VIN) for S3. S2 stays on full swing as an
       NMOS, since a PMOS on 0..VOUT fails at slow (doc/failures/03-s2-device.rst).
       ransc_drv and ransc_power carry these ports.
     - noload_current row; function rows at slow.
     - noload_current 0.3545 uA (RUN); function_corners at slow 0.946 (RUN). The OUTH fall at ss, 0 C, 1.08 V is 28 ns (doc/failures/10-outh-fall-at-slow.rst; signoff/pending drv-outh-edge).
   * - S2
     - The load, noload and start-up benches ran at code 4 while the part as
       trimmed runs at the process's code: a slow process trimmed down has
       more ripple than the bench shows.
     - The whole-converter benches are command benches (ransc/bench.py) that
       take the code of the corner's process from benches/trim_codes.csv,
       generated by the trim procedure (``make trim``); the clock bench fails
       when its own search picks another code.
     - tests/test_trim.py (table reader, search); clock bench at every corner.
     - The clock bench picked the table's code at every corner and sample (CI): tt 4, ss 6, ff 1 (benches/trim_codes.csv, ``make trim``). Tests pass (make test in CI).

Third review (R13-R24)
----------------------

From the first converter's waveforms and sweeps (R13-R19) and the review of
the revised plan (R20-R24).

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 24 18 26

   * - id
     - severity
     - failing case
     - fix taken here
     - covered by
     - status
   * - R13
     - serious
     - At ff, 70 C the IBIAS diode stack sat at 35 mV: the legs carried 50%
       more than their ratio and the clock ran 43-61% fast.
     - An 8:1 NMOS input mirror at 6.25 nA into a PMOS trim mirror; every
       mirror device keeps at least 148 mV over tt/ss/ff/sf/fs, 1.08-1.32 V,
       0-70 C (doc/failures/11, doc/clock.rst).
     - clock_crossings row; make sweeps.
     - Met (SIM): clock_crossings 0.950-1.156 MHz over the three corners' four crossings. The ff law is still +15.1% hot at one code (signoff/pending clock-law).
   * - R14
     - serious
     - The untrimmed spread (1.68) exceeded the trim range.
     - Ring strong side at k = 8 (spread 1.30), a = 14 (range 1.41): codes tt 4,
       ss 6, ff 1, one spare at each end (doc/failures/12).
     - clock_freq, clock_crossings rows; benches/trim_codes.csv.
     - Met (SIM): clock_freq 1.009 tt, 1.025 slow, 1.156 MHz fast. clock_untrimmed (stretch) reads 1.337 MHz at fast.
   * - R15
     - serious
     - Both phases high during the input ramp: all eight switches on.
     - A hold latch, released only by a leg on VN, holds both phases low and
       cuts both pull-ups; an interlock gates each pull-up on the other phase
       (doc/failures/21).
     - startup_overlap row; ``make ibias-open``.
     - Met (SIM): 0 ns at tt, slow and fast (first cut 1468 ns at tt, commit e4d59a7). IBIAS open at tt: 0 ns, 23 nA drawn (make ibias-open, commit e99f3a9). At ff, 70 C the bias self-biases (signoff/pending ibias-open-fast).
   * - R16
     - minor
     - Phase high times 330 against 453 ns at slow.
     - Ring buffer pull-up for CK duty 46-54% (doc/failures/15); CKB falls fast
       in the NOV (doc/failures/24).
     - phase_balance row.
     - Met (SIM): 2.6% tt, 7.4% slow, 8.1% at fast's worst crossing.
   * - R17
     - serious
     - No row showed the interleaving.
     - Input charge per phase measured (ransc/measure.py, tested).
     - interleave row; the branches_on_one_phase fault.
     - Met (SIM): 0.996-1.011 at the three corners. The fault's catch is in the sign-off run.
   * - R18
     - serious
     - Clock-bench dead time disagreed with the load bench's; the clock
       figures had no tests.
     - The clock bench loads the drivers with the core's switches, its
       extracted straps and a 5 kOhm rail at VIN/2 from kit resistors; the
       clock figures moved into ransc/measure.py with known-answer tests.
     - tests/test_measure.py; nonoverlap_mismatch row.
     - Dead time, clock bench against load bench (SIM): slow 28.6/28.5 ns, fast 78.1/78.3 ns; tt 46.4 ns on the clock bench (the load bench at tt is in the sign-off run). Tests pass; each of the four slips named fails a test (mutation runs, not kept).
   * - R19
     - minor
     - CI would grow past 30 minutes.
     - Start-up deck 60 us (settled by 18.6 us at tt); faults aimed at short rows.
     - CI wall time in the README.
     - See the README.
   * - R20
     - serious
     - Cross-gating alone cannot start exclusive.
     - The hold of R15 on top of the interlock.
     - startup_overlap row.
     - As R15.
   * - R21
     - serious
     - a >= 13 and the measured spread could not both stand.
     - k chosen first (spread 1.30), then a = 14.
     - clock_freq, clock_crossings; the sweep.
     - As R13, R14.
   * - R22
     - serious
     - A core fault patching only the schematic is not seen once the core is
       extracted.
     - Both core faults patch the layout script's gate table and the schematic,
       with build = "make layout".
     - The [[fault]] entries.
     - Both caught (CI): s4_on_series_phase by function_typ, branches_on_one_phase
       by interleave; the layout fault ring_without_implant by DRC in
       signoff/ransc_power.toml.
   * - R23
     - serious
     - CI time with the extracted core and the faults.
     - Benches timed before rows were added; startup 60 us; the model bench
       fits from block runs (the clock path at two supplies, the ring-only
       deck at codes 0 and 7, the core alone) plus one whole-converter run,
       about 5 minutes on one core; its fault aims at that bench alone.
     - CI wall and CPU time in the README.
     - CI with the model, its fault and the trim_order row: 1070 s wall,
       104.7 CPU-minutes on 8 cores (CI); on 23a07bf 1164 s and 119.2
       CPU-minutes; before the model, 1021 s and 111.7 CPU-minutes (commit
       a4c5c6a). The model bench alone: 5 min 5 s (MODEL).
   * - R24
     - minor
     - Gate straps across the core would cost 43 nA.
     - Both branches' switches at the centre line, supplies below them.
     - noload row on the extracted core.
     - Extracted straps G 2.9, GB 1.0, GH 1.3 fF per net (doc/layout.rst); no-load met with 2.5 nA to spare (SIM).

Found while building the model
------------------------------

The example slip for the model's fault, the trim bus reversed in the top cell,
moves the whole converter's output by 3.9 mV at tt (function_typ 0.9477
against 0.9542; ``signoff sim ... load --corner tt`` in a copy with the patch):
the clock drops from code 4 to code 1, about 16%, and the output depends on
the clock only through the series-resistance term. No row sees it: the model
row's limit is 15 mV, and the clock bench wires the bias cell itself, not the
top cell. The planted model fault is another top-cell slip (the two branches'
S1 gate pins swapped), which moves the output by 101 mV. Fix: the load bench
prints its clock against the trim table's clock for its code at the search's
own conditions (1.2 V, 27 C: the typical corner), and the project's row
``trim_order`` holds it within +-5%; a [[fault]] with the trim pins reversed in
the top cell must fail it. Status: met at tt, +0.41%, and the fault caught at
-15.2% (CI).

Fourth review (R25-R29)
-----------------------

From the waveforms of the signed-off converter (CI on 5704465) and a run
from slower input ramps. CI below is the run the README's table takes.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 24 18 26

   * - id
     - severity
     - failing case
     - fix taken here
     - covered by
     - status
   * - R25
     - serious
     - The clock bench, the trim search and the model's clock fit called the
       clock settled on a phase's mean level, which follows the duty: at fast
       the bench printed 1.1557 MHz where its last periods read 1.1747-1.1764.
     - Settling judged on the period, successive means of three periods
       within 0.2 % for good; a clock that never settles fails the bench;
       the ring and clock decks end about ten periods after the slowest
       settling seen (doc/failures/27). Trim table, sweeps and the model's
       records regenerated.
     - The known-answer test (tests/cases/clock_relax.txt: the old rule passed
       it 2.7 % slow); every clock row.
     - Met: every clock row settled in CI. When the clock moved 4 % lower
       the ring and clock decks were lengthened again (commit 8f8bcd6):
       the untrimmed ring at slow, 70 C was still relaxing at 34 us.
   * - R26
     - serious
     - Settled, fast ran 2 % under 1.2 MHz and mismatch (sigma 8.1 %) ran at tt
       only; phase balance on tt sample 6 read 10.67 %. Dead time 61-92 ns at
       fast against 20-60.
     - The bias mirror, not the ring's switch, set the mismatch: the vn diode
       and its copy at four times the area (doc/failures/16, 71). The trim
       target moved to 0.94 MHz (trim diode at 13 units), then, for fast's
       samples and the no-load current on tt's, to 0.89 MHz with the ring's
       weak side 6 % longer (doc/failures/75, 76). The non-overlap generator is starved from untrimmed
       references, so the trim code no longer moves the dead time
       (doc/failures/72). Project rows clock_samples (slow and fast) and
       phase_balance_samples (tt, slow, fast).
     - clock_samples, phase_balance_samples, clock_mismatch,
       nonoverlap_mismatch.
     - Open in part. clock_samples met at slow and fast (CI) once the clock
       was centred lower (doc/failures/75). phase_balance_samples missed at
       every corner after three recorded attempts (doc/failures/73); its
       remedy, a divide-by-two, is not built. The dead time is mended in the
       generator: its starving devices in fingers of their references' width
       hold the mirror ratio over process (doc/failures/74, third attempt),
       and the clock bench's dead time lies inside 20-60 ns at every corner
       and crossing (CI). The clock's sigma and its law over supply and
       temperature stay plan targets not met (signoff/pending).
   * - R27
     - serious
     - The power-up hold rode the 5 us ramp through capacitors to VIN; from a
       100 us ramp at slow the phases overlapped for 5.3 us.
     - An undervoltage lockout (cells/ransc_uvlo.spice) with hysteresis and a
       timer on Is drives the NOV's hold; the capacitors, the keeper latch and
       its Is/4 leg are gone, the rail-fed pull-downs and the interlock stay
       (doc/failures/51, 52).
     - startup_slow bench and its four rows at every corner; ``make ramps``
       (doc/ramps.csv: 1 ms and 1 us ramps, a dip to 0.5 V);
       ``make ibias-open CORNER=...`` from a 100 us ramp.
     - Met. The startup_slow rows met at every corner (CI). ``make ramps``
       (commit 4691b45): the 1 us and 1 ms ramps and the dip to 0.5 V and
       back keep the phases exclusive at tt, slow and fast, every run ran.
       The dip had overlapped the phases for 270.8 ns at slow: the falling
       input dragged the lockout's reference down through its threshold
       switch's gate, mended by swapping the two devices' lengths
       (doc/failures/78). With IBIAS open (``make ibias-open``, commit
       a919a5d) nothing overlaps and the input draws 0.0016, 0.080 and
       0.050 uA at tt, slow and fast, down from 2.55 uA at fast, once a
       no-bias leg resets the lockout's timer (doc/failures/77). ngspice
       stops on a few per cent of decks, none of them in these records
       (doc/failures/79).
   * - R28
     - serious
     - No-load current 0.3975 uA at tt against 0.4, while the plate loss and
       the drivers scale with a clock that trim rounding and mismatch move.
     - Freed block by block with the budget deck (doc/clock.rst, No-load):
       the generator on untrimmed references, the bias resized, the clock
       target lowered to 0.94 MHz, which the plate loss and drivers follow.
       Project row noload_samples on the tt samples.
     - noload_current, noload_samples; ``make budget``.
     - Met: noload_current and noload_samples in CI; 37 nA freed at tt
       against 0.3975 uA (doc/failures/76; the block budget in the
       datasheet, section No-load current).
   * - R29
     - minor
     - The model's switch term was fitted at the point where model_vout scored
       it; its ripple at 5 uA was 21.05 mV against 14.64.
     - The model shares charge through the switches' resistance RSW(VIN),
       fitted from the core alone at 2 and 10 uA and two supplies; rows
       model_offfit (1 and 15 uA at 1.08 V) and model_ripple (doc/failures/61,
       62).
     - model_vout, model_offfit, model_ripple; ``make records``.
     - Met: model_vout, model_offfit and model_ripple in CI; the records
       regenerated with the present model (``make records``).

Fifth review (R35-R43)
----------------------

From CI of commit c6ab940 in two fresh clones (one on a loaded machine, which
failed on the model bench's time-out) and runs at points the benches never
use. CI below is the run the README's table takes; SCRATCH marks design
decks outside signoff, whose figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 24 18 26

   * - id
     - severity
     - failing case
     - fix taken here
     - covered by
     - status
   * - R35
     - serious
     - The model bench ran its ten simulations in turn: 10.7 of its 15
       minutes on an idle machine, past 15 on a loaded one (three rows with
       no value, the model fault "failing without the fault").
     - Its eleven simulations run three side by side, the whole converter's
       first; the load deck, which it runs three times, ends at 50 us, once
       settled, not 70; the clock deck at the 2 ns step of the other decks.
       CI prints each bench's longest run, faults' reruns included, beside
       its time-out (ransc/runtimes.py).
     - CI's table of run times (README).
     - Met in part: in CI on ef18288 every bench's longest run took under
       half its time-out (README, table of run times; the model bench's 6.5
       of its 15 minutes the nearest, 10.7 before); in a run of 0001e4c, the
       same benches, that shared the machine with three more ngspice runs, the
       clock, fall and model benches went over half (16.9, 7.5 and 10.9
       minutes; README). CI's own wall time is under R39.
   * - R36
     - serious
     - phase_balance_samples 24.13 % at fast sample 3, 18 of 30 samples
       over 10 %: CK's duty is three starved rises against four.
     - A duty loop in ransc_ring: pumps of Is/2 driven by both phases' switch
       gates into a 74 fF MIM capacitor that sets the CK buffer's pull-up
       (doc/clock.rst, Duty loop; doc/failures/80-83). The divide-by-two was
       not built: its 30-40 nA are not in the budget.
     - phase_balance_samples and phase_balance at every corner, with
       clock_samples, clock_mismatch, nonoverlap_mismatch, noload_samples.
     - Met: phase_balance_samples 0.19-4.88 % over the thirty samples and
       phase_balance 1.3-3.6 % at the corners (CI); clock_samples,
       clock_mismatch (0.8139-0.9997 MHz at tt), nonoverlap_mismatch and
       noload_samples (at most 0.3958 uA; 0.3971 uA with the keepers, CI on 0001e4c) still met. The loop costs about
       1 % of the clock, which the trim table follows (codes unchanged).
   * - R37
     - serious
     - The lockout's falling threshold sat about 40 mV over where the clock
       path overlapped at slow, never run on samples; nothing in CI took the
       input below 0.5 V.
     - The falling-input bench (benches/fall.sp): down to 0.2 V and back, rows
       for overlap, plates and recovery at every corner and on the slow
       samples; the lockout's sink at Is/2, which holds 101 mV over the
       clock path's failure at slow (doc/failures/84).
     - The fall rows; the datasheet's thresholds.
     - Met: no overlap, the keepers counted, and CB, CT and recovery within
       their rows at every corner and on the slow samples (CI on 0001e4c): CT
       at most 0.130 V over VIN at slow (0.122-0.137 V on its samples), where
       it rode 0.308 V (0.292-0.317 V) before the top plates' keepers
       (ransc_hold, doc/failures/89: while held, a PMOS from each CT to VIN,
       ordered against S3, S4 and the first phase after the release).
   * - R38
     - serious
     - VIN carried 7 fF behind 10 Ohm; the first S1 turn-on drew a 637 uA
       spike where ngspice stopped.
     - 16.9 pF of MIM from VIN to VSS in the top cell, the same units in every
       deck that wires the blocks itself (doc/failures/87); the stops counted
       again: 1 of 49 decks (SCRATCH, b38489f), so the reruns stay, now with a
       third try (gear, 1 ns maximum step) after two decks stopped both ways.
     - The stop count (doc/failures/79); the datasheet's decoupling section.
     - Open: stops remain (signoff/pending, ngspice-stops). In CI on 0001e4c
       two decks stopped: the clock deck at fast, 0 C, 1.08 V under gear and
       trapezoidal integration, which ran with the finer step, and the
       falling-input deck on slow sample 8 under gear, which ran with
       trapezoidal integration. ``make sweeps`` on d1b82ac saw 5 of 45
       ring-only decks stop under gear, all at 1.08 V, and one (fs, 0 C)
       under all three settings; its row in doc/clock_sweep.csv says so
       (doc/failures/90).
   * - R39
     - serious
     - The clock bench took 238 of 332 run-minutes: every crossing point
       repeated its corner's trim search and the untrimmed deck, every
       sample the untrimmed deck.
     - Only a corner's own run searches and reads the untrimmed clock
       (ransc/trim.py, own_run); the no-load deck ends at 45 us, the load
       deck at 50.
     - CI's wall time and CPU-minutes (README).
     - Open: the clock bench's run-minutes fell from 238 to 133, and a
       crossing on a corner's own supply and temperature no longer repeats
       its search and a corner's own run runs its decks side by side (110
       run-minutes), but CI on ef18288 still took 2206 s, its rows 1861 s
       and 237 run-minutes, against the aim of 1800 s for the whole
       (signoff/pending, ci-time).
   * - R40
     - minor
     - The slow-ramp record ended 60 us after the ramp, short of its row's
       100 us.
     - The record runs to 215 us, or stops at 160 us once settled
       (doc/failures/85).
     - startup_slow_t90; a test on the deck's lengths.
     - Met: startup_slow_t90 -7.83 to -7.31 us (CI), read from a record that covers
       the row's whole range.
   * - R41
     - minor
     - The lockout's comments were wrong; with IBIAS open, det floated.
     - Comments corrected; det held low by the no-bias detector
       (doc/failures/86).
     - ``make ibias-open``.
     - Met: with the pin open, no overlap (the keepers counted) and 0.0042,
       0.00033 and 0.114 uA of input at tt, slow and fast (``make
       ibias-open`` on commit 39a12a5, the cells of c37bbe9; 0.0014,
       0.000048 and 0.061 uA on be21167, before the duty loop, the
       decoupling and the keepers).
   * - R42
     - minor
     - The non-overlap generator's NMOS sources sit on the IBIAS pin.
     - Measured: the load bench prints the pin's and VN's peak-to-peak ripple.
       A ripple of amplitude a on a subthreshold gate lifts the mean current
       by about (a / 2 n Ut)^2; at the figures below that is under 0.1 %,
       and the whole converter's clock equals the trim table's within the
       trim_order row's figure, so the generator keeps the pin.
     - load bench (ibias_ripple_mv, vn_ripple_mv); trim_order.
     - Met: IBIAS pin 2.03-4.98 mV and VN 0.69-0.85 mV peak to peak at 5 uA over
       the corners (CI); trim_order -0.48 % at tt. No diode of its own.
   * - R43
     - minor
     - The trim table held codes for tt, ss and ff only; an sf die trimmed
       as tt ran at 0.785 MHz at 1.2 V, 0 C.
     - The procedure picks codes for sf and fs too (benches/trim_codes.csv);
       ``make sweeps`` records every process at its code over 1.08/1.2/1.32 V
       and 0/27/70 C (doc/clock_sweep.csv); CI keeps the three corners.
     - The trim table; doc/clock_sweep.csv.
     - Met but one point: codes sf 6 and fs 2 in the trim table (``make
       trim``, commit ff95382); ``make sweeps`` on d1b82ac records sf at
       0.8338-0.9609 MHz and fs at 0.8220-0.9849 MHz over the crossings,
       but ngspice stopped all three ways on fs at 1.08 V, 0 C, whose row
       says so (0.869 MHz by hand with a 1.5 ns step; signoff/pending,
       ngspice-stops).
