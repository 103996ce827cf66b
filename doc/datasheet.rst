RANSC datasheet
===============

2:1 interleaved switched-capacitor step-down converter, IHP SG13G2
-------------------------------------------------------------------

RANSC turns a 1.08-1.32 V rail into about half of it for the subthreshold logic
domain of a low-power microcontroller, at loads of a few microamperes, from
0.117 mm2 of core and 16.9 pF of on-chip input decoupling. It needs a 50 nA
reference current and three static trim pins; it has no regulation loop, no
logic and no external component.

Every figure below names its run. The runs are:

``CI``
  ``bash .ci/run`` in a fresh clone of commit ef18288 (the same figures as on 0001e4c) with an empty HOME
  (exit 0, SIGNOFF PASS for both configurations, 35 of 35 rows; README,
  Results): ``signoff run`` of both configurations, every row at the
  corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, MIM and resistors at
  their slow corners) and fast (ff, 1.32 V, 70 C). The load, no-load,
  start-up, falling-input and model benches simulate the **extracted**
  power core with the **schematic** bias, ring, duty loop, lockout,
  non-overlap generator and drivers; the clock bench simulates the schematic
  clock path alone.
``LOADLINE``, ``LOADSTEP``, ``IBIAS``, ``PINS``
  ``make loadline``, ``make loadstep``, ``make ibias-range`` and
  ``make trim-pins``: doc/load_corners.csv, doc/load_step.csv (commit
  c37bbe9), doc/ibias_range.csv and doc/trim_pins.csv (commit 688267f, whose
  clock path and bias are c37bbe9's), each naming its commit in its first line.
``RAMPS``, ``OPEN``
  ``make ramps`` (doc/ramps.csv, commit c37bbe9) and ``make ibias-open
  CORNER=tt|slow|fast`` (commit 39a12a5, the cells of c37bbe9; its figures
  are printed, not written to a file).
``FALL``
  The falling-input bench in CI (rows fall_*); where a figure below names
  commit 68ae6dc it is ``signoff sim signoff/ransc.toml fall`` on that
  commit, before the duty loop and the input's decoupling.
``SCRATCH``
  Decks outside the project, outside signoff, on the cells of commit
  68ae6dc unless a commit is named: their figures are design estimates
  (doc/failures/84). Those on commit 9ca56dc (the cells of the CI commit)
  are whole-converter decks on the extracted core, 5 uA and 10 pF, 50 nA
  into IBIAS: fixed-seed mismatch samples at 1.32 V, 0 C, and a power
  cycle to 0 V; they were run once and not repeated for this page.
``SWEEP``, ``RECORDS``, ``CROSSINGS``, ``BUDGET``, ``PLOTS``
  ``make sweeps`` (doc/clock_sweep.csv, commit d1b82ac), ``make records``
  (doc/model_load.csv, doc/model_clock.csv, commit 4608639), ``make
  crossings`` (doc/crossings.csv, commit c37bbe9), ``make budget`` (commit
  c37bbe9, printed) and ``make plots`` (doc/load.png, doc/clock.png and
  doc/startup.png, drawn from those records and a start-up run at slow;
  each names its run in its footnote).

Every record above ran on the cells of the CI commit: the duty loop, the
input's decoupling, the lockout's Is/2 sink and the top plates' keepers
(commits 688267f and d1b82ac differ from c37bbe9 only outside the clock
path and bias that their records run). Their failed runs stay in them as
rows that say so (one point of doc/clock_sweep.csv).

Absolute maximum ratings
------------------------

Not characterised beyond the recommended conditions; these are the kit's
device limits as the circuit applies them.

===========================  =============  ===============================================
quantity                     limit          from
===========================  =============  ===============================================
VIN to VSS                   1.65 V         thin-oxide MOS: gate-source voltage at most
                                            1.65 V at 125 C (SG13G2 Process Specification,
                                            sections 2.1-2.2); every gate of RANSC swings
                                            from rail to rail, so VIN is the gate voltage
TRIM2..0                     VSS to VIN     gates of thin-oxide switches
IBIAS                        VSS to VIN     drain and gate of the input mirror's diode
VOUT                         VSS to VIN     NMOS switch terminals (S2, S3): below VSS
                                            their N+ conducts into the substrate, above
                                            VIN S3's gate drive (GH) no longer turns it on
===========================  =============  ===============================================

Recommended operating conditions
--------------------------------

====================  ================  =====================================================
quantity              range             what holds there
====================  ================  =====================================================
VIN                   1.08-1.32 V       every row of the specification (CI)
temperature           0-70 C            the same
IBIAS                 49.2-51.0 nA      the clock scales with IBIAS; this range keeps the mismatch samples in 0.8-1.2 MHz at each corner's own supply and temperature only (section Clock and trim)
TRIM2..0              the trim table    high at least 0.8 V, low at most 0.1 V, never floating (section Clock and trim)
load current          0-15 uA           section Output against load; the specification's rows are at 5 uA
load capacitance      0-100 pF          every figure of section Output against load holds (LOADLINE)
input ramp            1 us to 1 ms      phases exclusive from a cold start at both ends, through a dip to 0.5 V, and through falls of 20 us or slower (section Start-up); a fall to 0 V in 2 us outruns the lockout (section Falling input)
====================  ================  =====================================================

Design
------

::

   IBIAS (50 nA)   TRIM2..0 (static)
        |             |
   +----v-------------v---+ VN,VP +------------+ CK +-------------+ P1,P2 +-----------+
   | ransc_bias           |------>| ransc_ring |--->| ransc_nov   |------>| ransc_drv |x2
   | PMOS trim mirror     |       | 7 starved  |    | starved NAND|       | G, GB, GH |
   +----------------------+       | inverters  |    | + hold      |       | per phase |
        | VPFIXED (untrimmed)     +-----^------+    +------^------+       +-----+-----+
        |                            VC |  +------------+  |                    |  6 gate nets
        |                               +--| ransc_duty |<-+-- G1 G1B G2 G2B ---+
        |                                  +------------+  |                    |
        +--------------------------------------------------+                    |
                 ransc_uvlo --HOLD--> ransc_hold --HOLDK---+                    |
                                      keepers --CTA, CTB (to VIN while held)-+  |
   VIN ----------------------------------------------------------> +---------v-v-----------+
                                                                   | ransc_power           |--> VOUT
   VSS ----------------------------------------------------------> | branch A: series P1   |
                                                                   | branch B: series P2   |
                                                                   | reservoir 76 pF       |
                                                                   +-----------------------+

Each branch is the series-parallel 2:1 cell of Hirose, Asai and Amemiya
("Switched-Capacitor DC-DC Voltage Converter for Subthreshold MOS LSIs",
section 3.1): a 21.7 pF flying capacitor (four MIM units) that sits between VIN
and VOUT in its series phase (S1 from VIN to its top plate CT, S2 from its
bottom plate CB to VOUT) and between VOUT and VSS in its parallel phase (S3
from CT to VOUT, S4 from CB to VSS). Alone, such a cell draws input charge in
its series phase only, and its output falls by I/(4 Cfly f).

RANSC runs two branches in anti-phase, as section 3.4 of that paper builds it:
branch A is in series while branch B is in parallel, and the reverse, so that
the input feeds the output in both phases and each phase boundary hands the
load from one flying capacitor to the other. The output resistance halves to
1/(8 Cfly f), the ripple is set by half a period against the reservoir plus both
flying capacitors, and the input current has no idle half period. At each
boundary the two flying capacitors meet the output at nearly equal voltages,
so little energy is lost to charge sharing (Hayasaka et al., "Power
Electronics for Integrated Circuit Design", section 2).

The clock is a seven-stage current-starved ring oscillator (ransc_ring) whose
stages are starved from the trimmed bias (ransc_bias: Is = IBIAS (14 + code) /
104, 8.65 nA at code 4), followed by a current-starved NAND non-overlap
generator (ransc_nov) starved from untrimmed references, so that its dead time
does not follow the code. An undervoltage lockout (ransc_uvlo) holds both
phases low until the input passes two PMOS thresholds, with hysteresis, and a
timer on a mirrored leg of Is has run. The two phases' widths do not follow the
ring's duty, which mismatch moves by up to a fifth of the period: a duty loop
(ransc_duty) pumps Is/2 out of a 74 fF MIM capacitor while phase 1's gates are
driven and Is/2 into it while phase 2's are, and the capacitor's voltage sets
the pull-up of the CK buffer's first stage, so the end of phase 1 moves until
both phases' charges, and so their widths, agree (doc/clock.rst, Duty loop).
While the lockout holds, two keepers (ransc_hold: a 0.5/0.13 um PMOS from each
branch's top plate CT to VIN) keep the flying capacitors' top plates at the
input, so that a falling input takes CT down through a channel and not through
S1's drain junction (doc/failures/89). The keepers' gate kg falls through a
long NMOS into 54 fF, after the drivers have taken S3 and S4 off, and the
non-overlap generator is held by HOLDK, which falls only once kg is back up,
so the first phase after a release finds the keepers off; the benches count
each keeper as a series-phase switch of its branch wherever they read the
phases' overlap.
Two inverter drivers (ransc_drv) make
three gate nets per phase: G (0..VIN) for S2 and the other branch's S4, GB
(VIN..0) for S1, and GH (VOUT..VIN) for S3, whose gate charge returns to the
output. Sizes and their reasons: doc/power.rst, doc/clock.rst and the comments
in cells/.

Pins
----

===========  =========  ==============================================================
pin          type       function
===========  =========  ==============================================================
VIN          supply     input; also supplies the bias, clock, lockout and drivers;
                        decoupled on chip to VSS by 16.9 pF (section Input decoupling)
VSS          supply     ground and p-substrate
VOUT         output     about VIN/2
IBIAS        input      reference current, sunk by the IP (from VIN in the benches);
                        its voltage over the corners is in section Clock and trim
TRIM2..0     input      static trim code, 1 = VIN; each pin is the gate of an NMOS
                        switch that adds a leg to the trim mirror. A floating pin is
                        undefined: its gate charge picks the leg. Tie every pin.
===========  =========  ==============================================================

Electrical characteristics
--------------------------

At 5 uA load (the benches' NMOS mirror sink, set to 5 uA; it measures
5.09-5.25 uA at 1.08 V, 5.18-5.33 uA at 1.2 V and 5.40 uA at fast's
1.32 V) plus 10 pF, 50 nA into IBIAS, the process's trim code. Min and max are over tt,
slow and fast; typ is tt. Source: CI.

==============================  =======================  ======  ===============  ======  ====  =========
parameter                       condition                min     typ              max     unit  source
==============================  =======================  ======  ===============  ======  ====  =========
output                          VIN = 1.08 V             0.5054  0.5099           0.5145  V     extracted
output over VIN/2               corner's own supply      0.9359  0.9494           0.9620        extracted
efficiency (all input power)    VIN = 1.2 V              80.22   83.41            83.66   %     extracted
output ripple, peak to peak     corner's own supply      15.63   17.44            17.44   mV    extracted
input charge, phase 1 over 2    corner's own supply      0.9988  1.0052           1.0151        extracted
input ripple at the pin         corner's own supply      2.19    2.80             3.40    mV    extracted
IBIAS pin ripple                corner's own supply      2.03    2.85             4.98    mV    extracted
no-load input current           tt                               0.3626                   uA    extracted
the same, 10 mismatch samples   tt                       0.3441                   0.3971  uA    extracted
clock, trimmed                  corner's own supply      0.8830  0.8830           1.0375  MHz   schematic
clock, trimmed                  1.08/1.32 V, 0/70 C      0.8218                   1.0375  MHz   schematic
clock, 10 mismatch samples      corner's own supply      0.8139                   1.1766  MHz   schematic
clock sigma over mean, samples  tt / slow / fast                 6.3 / 7.1 / 6.3          %     schematic
clock, code 4 (untrimmed)       corner's own supply      0.8088  0.8831           1.1986  MHz   schematic
dead time at the switch gates   corner's own supply      36.4    44.7             51.5    ns    schematic
the same, 1.08/1.32 V, 0/70 C   each corner              34.6                     58.3    ns    schematic
the same, 10 mismatch samples   corner's own supply      31.0                     54.2    ns    schematic
phase 1 duty                    corner's own supply      46.2    47.6             47.6    %     schematic
phase balance (high times)      corner's own supply      1.34    3.21             3.56    %     schematic
the same, 1.08/1.32 V, 0/70 C   each corner              1.20                     4.58    %     schematic
the same, 10 mismatch samples   corner's own supply      0.19                     4.88    %     schematic
model output minus transistors  tt, 1.2 V, 5.26 uA               0.55                     mV    model
the same, off the fit (worst)   tt, 1.08 V, 1 and 15 uA          1.80                     mV    model
model ripple over transistors'  tt, 1.2 V, 5.26 uA               1.009                          model
clock against the trim table    tt, the process's code           -0.48                    %     extracted
==============================  =======================  ======  ===============  ======  ====  =========

min and max: efficiency 80.22 % is fast's devices at 1.2 V and 70 C (78.68 %
at fast's own 1.32 V); the clock's min and typ are tt's, slow runs 0.8951
MHz. The phase balance holds on the samples through the duty loop
(doc/clock.rst, Duty loop); before it the samples read up to 24.13 %. The
start-up figures are in section Start-up, the load and no-load figures by
block in the sections below.

Limits of the specification that these meet: output at least 0.45 V at 1.08 V;
efficiency at least 60% (stretch 75%); ripple at most 30 mV; clock within 20% of
1 MHz after trim; start-up within 100 us; no-load current at most 0.4 uA at tt;
the model within 15 mV.

Output against load
~~~~~~~~~~~~~~~~~~~

Each process at its own corner and trim code, 10 pF, the extracted core
(LOADLINE; at 5 uA the same deck is CI's load bench, whose figures are the
electrical characteristics above):

======  ========  =======  ============  =============  ==========  =======
corner  load, uA  VOUT, V  VOUT/(VIN/2)  efficiency, %  ripple, mV  t90, us
======  ========  =======  ============  =============  ==========  =======
tt      1.173     0.5928   0.9880        61.01          3.84        25.23
tt      2.227     0.5868   0.9779        73.75          7.32        25.22
tt      10.158    0.5427   0.9045        84.45          34.16       25.84
tt      14.969    0.5166   0.8611        82.17          50.90       25.85
slow    1.111     0.5318   0.9847        63.34          3.35        28.48
slow    2.132     0.5248   0.9719        75.41          6.52        28.48
slow    9.904     0.4754   0.8805        82.92          32.37       28.89
slow    14.635    0.4471   0.8281        79.50          49.34       29.54
fast    1.229     0.6539   0.9908        50.11          3.65        19.08
fast    2.312     0.6490   0.9833        64.72          6.91        19.07
fast    5.401     0.6350   0.9621        78.71          15.63       19.07
fast    10.378    0.6127   0.9284        83.16          30.26       19.72
fast    15.262    0.5911   0.8957        83.02          44.77       19.73
======  ========  =======  ============  =============  ==========  =======

(``make loadline`` on commit c37bbe9.) Every point ran. The output stays at
0.45 V or more at 1.08 V (slow) up to 9.9 uA and reads 0.4471 V at 14.6 uA;
the specification's rows are at 5 uA. Against the record before the duty
loop (commit eb6ed78) the output moved by at most 1.1 mV, the efficiency
fell by 0.2-0.9 points and t90 grew by 5-8 us, the duty loop's start
(section Start-up).

Against the load capacitance at tt and 5 uA (LOADLINE): at 0 pF 0.5702 V, 83.51 %, ripple 19.22 mV, t90 25.19 us; at 100 pF 0.5677 V, 83.12 %, ripple 9.52 mV, t90 27.07 us (10 pF: the electrical characteristics).

.. image:: load.png
   :alt: mean output, efficiency and ripple against load current at tt, 1.2 V: model
         curve and transistor points

The picture is RECORDS at tt, 1.2 V: the model's curve with the whole
converter's points (section Model).

Load step
~~~~~~~~~

The sink stepped from 1 to 10 uA at 50 us and back at 90 us, 10 ns edges
(LOADSTEP; settling: every period's mean output within 1 mV of the final one):

======  ==========================  ==============  ===========================  ==============
corner  lowest after 1 to 10 uA, V  settles in, us  highest after 10 to 1 uA, V  settles in, us
======  ==========================  ==============  ===========================  ==============
tt      0.5220                      3.38            0.5943                       2.99
slow    0.4570                      3.14            0.5329                       3.35
fast    0.5957                      2.13            0.6552                       2.57
======  ==========================  ==============  ===========================  ==============

(``make loadstep`` on commit c37bbe9.) The settled levels before and after
are within 0.2 mV of those of the load table at 1 and 10 uA; the undershoot
below the 10 uA level is 20.8 mV at tt, 18.5 mV at slow and 17.2 mV at fast,
and the output settles within four clock periods each way.

No-load current
~~~~~~~~~~~~~~~

Block by block at tt with no load (BUDGET, the mean over 40-70 us, the
power core as its schematic): bias 27.1 nA, ring 42.7 nA, non-overlap
generator 44.8 nA, lockout 6.5 nA, drivers 33.0 and 33.2 nA, duty loop
6.5 nA, the keepers' cell 1.1 nA (their off leakage from VIN to CT), power
core -2.2 nA, 192.8 nA in all besides the 49.5 nA drawn into IBIAS
(``make budget`` on commit c37bbe9; on 4691b45, before the duty loop, the
lockout's Is/2 sink and the keepers, 182.0 nA). The extracted core adds its plates'
parasitic charge, which the schematic core does not have; the whole
converter's figure on the extracted core is the no-load row above (CI).

Input decoupling
~~~~~~~~~~~~~~~~

The top cell (cells/ransc.spice) decouples its own input: two 75 x 75 um MIM
units from VIN to VSS, 16.9 pF in 11,250 um2, bottom plates on VSS. The top
cell is not drawn yet, so the figure of 0.117 mm2 above is the power core's
alone; with the decoupling it is 0.129 mm2. Each S1 turn-on takes its
flying capacitor's charge in a spike a fraction of a nanosecond wide: at tt
and 5 uA about 0.33 pC, 360 uA at its peak and 0.36 ns wide at half height
(a scratch run of the load bench with the input bare, commit c6ab940). From
a supply that cannot follow such an edge, the decoupling alone holds it to
about 20 mV (1.6 % of VIN); the first turn-on after the lockout releases
draws more, 637 uA and about 7.7 pC over 20 ns at tt (2 uA, same scratch
run). The benches feed VIN through 10 Ohm with nothing else on the pin, and
the user's supply needs no capacitor for the converter's sake. A capacitor
draws no mean current: the no-load current and the efficiency are as the
table above (0.3555 uA and 83.76 % at tt on commit 0533c32, runs below).

The input's ripple at 5 uA behind the benches' 10 Ohm, the worst peak to
peak of VIN in one settled period (``vin_ripple_mv`` of the load bench,
``signoff sim -j 2 signoff/ransc.toml load --corner CORNER --samples 0`` on
commit 0533c32, extracted core):

======  =========  ============  ============  ============
corner  VIN, V     ripple, mV    output, V     efficiency, %
======  =========  ============  ============  ============
tt      1.2        2.81          0.5700        83.76
tt      1.08       2.34          0.5102        83.98
slow    1.08       2.20          0.5055        83.94
slow    1.2        2.72          0.5658        84.08
fast    1.32       3.41          0.6354        79.05
fast    1.2        2.95          0.5753        80.56
fast    1.08       2.48          0.5149        81.58
======  =========  ============  ============  ============

With the input bare the same deck at tt, 1.2 V gave 3.60 mV (scratch run,
commit c6ab940): behind a resistance the ripple is mostly the spike's
current times 10 Ohm, which the decoupling, 169 ps with the 10 Ohm, only
trims. The size is set by a supply with inductance: with 5 nH (a bond wire,
package and a short trace) in series with the 10 Ohm, the same deck at tt,
1.2 V, 5 uA (scratch runs, commit 0533c32) gives 12.4 mV on the bare pin,
22.4 mV with one 2 pF unit, which rings with the 5 nH at about 1.6 GHz
(its 50 Ohm against the 10 Ohm), and 7.9 mV with the 16.9 pF, whose 17 Ohm
the 10 Ohm nearly damps. Output, efficiency and clock are the same in all
three within 0.05 %.

Clock and trim
--------------

The clock is trimmed once per process corner, not per die: ransc/trim.py
(``make trim``) takes the bias and ring with the lockout, the non-overlap
generator and the drivers as their load (benches/ring.sp; the drivers close
the ring's duty loop), on nominal devices at 1.2 V and
27 C, and picks the 3-bit code whose clock is nearest 0.89 MHz by successive
approximation, four runs. The target sits low in the window because the fast
corner's heat and mismatch raise the clock far more than anything lowers it
(doc/clock.rst, Trim target). It refuses a clock that does not rise with the
code. The table it writes, benches/trim_codes.csv, is the one the benches
read, and the clock bench fails when its own search picks another code. The
whole converter at tt must run within 5% of the table's clock for its code
(row trim_order; its figure is in the electrical characteristics): the clock bench wires the bias cell
itself, so this is what checks the order of the trim pins in the top cell.

=======  ====  ===================================
process  code  clock at the search, MHz
=======  ====  ===================================
tt       4     0.8831
ss       6     0.8737
ff       1     0.8899
sf       6     0.8835
fs       2     0.8772
=======  ====  ===================================

(``make trim`` on the cells and decks of commit ff95382, which commits the
table.) sf and fs are the kit's cross corners: CI runs the
specification's three, and a die of a cross corner takes its own row. Trimmed
as tt, an sf die ran at 0.785 MHz at 1.2 V, 0 C (the design review, R43).
``make sweeps`` records every process of the table at its own code over
1.08/1.2/1.32 V and 0/27/70 C (SWEEP): the cross corners stay inside
0.8-1.2 MHz at every point that ran, sf at 0.8338-0.9609 MHz and fs at
0.8220-0.9849 MHz. The fs point at 1.08 V, 0 C did not run: ngspice
stopped on it under gear, trapezoidal and finer-step gear integration alike
(its row in doc/clock_sweep.csv says so; signoff/pending, ngspice-stops).
The same deck run by hand with a 1.5 ns step, or with a 1 TOhm shunt on
every node, or with tighter absolute tolerances, finished each time, at
0.8686-0.8691 MHz, -0.9 % from fs's 1.2 V, 27 C figure (SCRATCH, the
cells of commit d1b82ac).

The trim pins switch over 0.16-0.71 V (PINS: TRIM2 swept from VSS to VIN at
each corner): a leg has made 10 % of its step at 0.164 V at fast and 90 % at
0.707 V at slow, its middle at 0.236, 0.471 and 0.683 V at fast, tt and slow.
A vp-diode unit (w = 0.3, l = 4 um) carries 4.59-4.87 nA at code 0 and
5.91-6.24 nA at code 4 over the corners (PINS, commit 688267f, the same
figures as on commit b688fdd: the bias cell has not changed); the ring's weak side, 6 % longer, carries about
4 % less.

Over supply and temperature at each process's own code, the ring-only deck
(SWEEP):

.. image:: clock.png
   :alt: clock against supply at 0, 27 and 70 C for ss, tt and ff at their trim codes

At its own code each process's ring moves over 1.08-1.32 V and 0-70 C by
-6.2 to +10.2 % at tt, -5.9 to +8.9 % at ss, -6.4 to +16.6 % at ff, -5.6 to
+8.8 % at sf and -6.3 to +12.3 % at fs, the ff and fs excursions at 70 C,
where the ring switches' threshold falls (SWEEP). The
architecture's target of +-10 % is missed at ff, hot (signoff/pending,
clock-law); every crossing stays inside 0.8-1.2 MHz with the whole clock path
on nominal devices (row clock_crossings, CI). The clock runs faster at the
lower supply, except at ff and 70 C, where it is flat within 1.1 %.

The clock scales with IBIAS (IBIAS, the clock path at each corner's code):

======  =========  ==========  =============  ============
corner  IBIAS, nA  clock, MHz  dead time, ns  IBIAS pin, V
======  =========  ==========  =============  ============
tt      40         0.7186      56.9           0.2347
tt      50         0.8830      44.7           0.2476
tt      60         1.0452      36.5           0.2589
slow    40         0.7229      47.4           0.3249
slow    50         0.8951      36.4           0.3371
slow    60         1.0675      29.4           0.3477
fast    40         0.8788      64.9           0.1341
fast    50         1.0375      51.5           0.1481
fast    60         1.1918      42.7           0.1603
======  =========  ==========  =============  ============

The clock follows IBIAS nearly in proportion (+-20 % of current gives
-19 to +19 %, -15 and +15 % at fast), and the dead time inversely, since the
non-overlap generator is starved from IBIAS too (IBIAS on commit 688267f,
the duty loop's cells; the 50 nA points are the clock bench's own runs in
CI, within 0.0001 MHz). Inside 0.8-1.2 MHz at each corner's own supply lie
about 45-60 nA; with the lowest mismatch sample (tt, 0.8139 MHz, row
clock_mismatch) and the highest (fast, 1.1766 MHz, row clock_samples)
scaled in proportion, about 49.2-51.0 nA, so IBIAS wants 50 nA within 1.6 %
to keep the samples in the window at each corner's own supply and
temperature. That is the only place the samples ran in CI. The trimmed
clock is lowest at 1.32 V, 0 C (0.8218 MHz at slow on nominal devices, row
clock_crossings), and there samples fall below 0.8 MHz even at exactly
50 nA (SCRATCH, commit 9ca56dc, each corner's code): 3 of 16 at slow
(resistors wcs, MIM bcs), the lowest 0.754 MHz, and 3 of 8 at fast
(resistors bcs, MIM wcs), the lowest 0.763 MHz. Their spread, sigma over
mean about 5-5.6 %, puts roughly a quarter of slow and fast dies below
0.8 MHz at that crossing. The specification binds the trimmed clock at the
corners on nominal devices, so no row is missed.

Start-up and input ramps
------------------------

.. image:: startup.png
   :alt: VIN, VOUT and branch A's bottom plate during start-up at the slow corner

The lockout (ransc_uvlo) holds both phases low until the input has passed two
PMOS thresholds, rising, with hysteresis, and Is has charged its timer, so no
series and parallel switch of one branch are driven past half swing together
at any time once VIN passes 0.4 V, on every ramp, dip and fall of CI and
RAMPS; a return after a fast fall to 0 V is the exception (section Falling
input). In CI the start-up rows
run from a 5 us ramp (bench startup) and a 100 us ramp (bench startup_slow)
at every corner:

=====================================  =======  =======  =======  ====
figure (CI, extracted core, 5 uA)      fast     tt       slow     unit
=====================================  =======  =======  =======  ====
5 us ramp: t90 from the ramp's start   19.07    25.22    28.46    us
100 us ramp: t90 after the ramp's end  -7.83    -7.50    -7.31    us
series/parallel overlap, either ramp   0        0        0        ns
CB lowest, 5 us ramp                   -0.1547  -0.1265  -0.1003  V
CB lowest, 100 us ramp                 -0.0716  -0.0778  -0.0782  V
CT over VIN, 5 us ramp                 0.0012   0.0030   0.0062   V
CT over VIN, 100 us ramp               0.0003   0.0031   0.0064   V
=====================================  =======  =======  =======  ====

All within their rows: t90 at most 100 us, no overlap (at most 1 ns), CB at
least -0.3 V and CT at most 0.3 V over VIN. S4 pulls CB to VSS harder than S3
pulls CT, so CB dips at the first parallel phase while CT hardly rises; the
keepers (ransc_hold) hold CT at the input until the release, and count as
series-phase switches in the overlap. t90 on the 5 us ramp is 4.6-7.6 us
longer than in CI on commit 9d851a7, before the duty loop (14.5-20.9 us),
whose start with the clock's first edges waits for the loop (doc/failures/88).

The ends of the input ramp range and a dip (RAMPS, the extracted core, 5 uA;
t90 from the end of the ramp or of the dip's return, negative when the output
is back above 90% before it):

======  ============  ===========  ============  ==============  =======  ==============
corner  input         overlap, ns  CB lowest, V  CT over VIN, V  t90, us  peak input, uA
======  ============  ===========  ============  ==============  =======  ==============
tt      1 ms ramp     0            -0.07311      0.003939        -80.48   280.2
tt      1 us ramp     0            -0.1267       0.003046        22.91    437.1
tt      dip to 0.5 V  0            -0.1265       0.006678        -1.986   438.3
slow    1 ms ramp     0            -0.08445      0.008335        -76.70   220.8
slow    1 us ramp     0            -0.1003       0.00638         25.98    295.3
slow    dip to 0.5 V  0            -0.1271       0.008757        -1.597   295.3
fast    1 ms ramp     0            -0.07169      0.001045        -84.26   339.3
fast    1 us ramp     0            -0.1537       0.002211        16.84    544.2
fast    dip to 0.5 V  0            -0.1547       0.003559        1.144    542.5
======  ============  ===========  ============  ==============  =======  ==============

(``make ramps`` on commit c37bbe9; the 1 ms ramps at fast and slow stopped
in ngspice and ran again, with gear and a 1 ns maximum step and with
trapezoidal integration.) Every case kept the phases exclusive, the keepers
counted, and the plates inside the start-up rows' limits (CB at least
-0.3 V, CT at most 0.3 V over VIN). Through the dip the lockout holds the
phases from about 0.75 V down at slow (section Falling input), and the
keepers hold CT at the input: 0.009 V over VIN at slow, where it rode
0.179 V on S1's junction before them (``make ramps`` on a919a5d;
doc/failures/78-dip-overlap-at-slow.rst, 89). At fast the output is back
above 90 % 1.1 us after the dip's return ends (2.4 us before it ends, before
the duty loop). A supply that ramps in 1 us must deliver the peak input
current above, most of it the reservoir's and flying capacitors' charge;
the peaks are 15-45 % lower than on a919a5d, before the input's own 16.9 pF.

Falling input and the lockout's thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The falling-input bench (benches/fall.sp, rows fall_*) settles the
converter at 5 uA, takes the input from the corner's supply to 0.2 V in
20 us (44 mV/us at slow, 56 at fast), holds it there 10 us and brings it
back in 20 us; IBIAS sags with the input as on the start-up benches. The
overlap row counts from VIN first passing 0.4 V on the first ramp to the
record's end, so through the fall, the hold at 0.2 V, the return and the
recovery; on the slow samples its row holds the same bound through the
shortest dead time of a series and a parallel switch of one branch, or
minus the overlap where there is one. The top plates' keepers (ransc_hold)
count as series-phase switches of their branches, so the shortest dead time
is a keeper's against the first phase after the release where that is the
shorter. Recovery is timed from the end of
the return until the output stays above 90% of its settled mean before
the fall (negative: back before the input is). The lockout's thresholds
are read in the same runs: where HOLD rises through half the input in
the fall, and where the lockout's comparator (det) does in the return;
the phases are released a timer's charge of Is later.

========================================  =======  =======  =============================  ====
figure (CI, extracted core, 5 uA)         fast     tt       slow (its 10 samples)          unit
========================================  =======  =======  =============================  ====
lockout holds, falling input              0.294    0.562    0.752 (0.736 to 0.767)         V
lockout's comparator turns, rising input  0.420    0.661    0.868 (0.856 to 0.911)         V
series/parallel overlap, keepers counted  0        0        0 (0)                          ns
shortest dead time, fall and return       8.59     3.70     5.03 (4.76 to 5.27)            ns
CB lowest                                 -0.2060  -0.1265  -0.1332 (-0.1384 to -0.1288)   V
CT over VIN                               0.0396   0.0873   0.1305 (0.1223 to 0.1375)      V
recovery after the return                 6.38     -1.14    1.90 (0.95 to 2.86)            us
========================================  =======  =======  =============================  ====

Margin to the clock path. With the lockout out of the way (SCRATCH: the
lockout replaced by a hold that the deck releases for good after
start-up, nominal devices, the power core extracted) the phases first
overlap at slow at VIN 0.651 V on the bench's 20 us fall and at 0.637 V on
a 100 us fall, where the shortest dead time has shrunk from 37 ns at
1.08 V to 11 ns at 0.60 V; the lockout holds at 0.752 V, 101 mV above the
first. On the slow samples the clock path was seen to fail at up to
0.688 V (two samples that overlapped on the same bench before the
lockout's sink was raised, doc/failures/84), 48 mV under the lowest
sample's hold, about four and a half times the hold's spread over the
samples (sigma 10.6 mV). At tt and fast the clock path did not overlap at
all on the 100 us fall (SCRATCH), down to where its clock stops, 0.35 V
at tt and 0.21 V at fast; its shortest dead time there was 16.6 ns at
0.44 V at tt and 21.3 ns at fast. The bias and lockout alone (SCRATCH,
the input at 4.3 mV/us up and down) hold at 0.792, 0.589 and 0.303 V and
release the phases at 0.911, 0.721 and 0.440 V at ss 0 C, tt and ff
70 C. At ss 0 C that slow rise also let HOLD fall for 2.5 us at 0.648 V,
where the bias is starved and Is, and the lockout's threshold with it,
is far below its settled value (the lockout before note 84 released
there for good, at 0.639 V); on a rising input VOUT is still low and the
clock path holds: the 100 us ramp of bench startup_slow shows no overlap
at slow, nor does ``make ramps``' 1 ms ramp at slow rerun alone on commit
be21167 (SCRATCH: the case ramp_1ms of ransc/ramps.py; CB -0.0827 V, CT
0.0069 V over VIN, t90 -75.0 us).

CT over VIN: once the lockout holds, all four switches of each branch are
off, and the flying capacitor that was last in series would follow the
falling input only through S1's drain junction into its well (0.308 V over
VIN at slow, 0.292-0.317 V on its samples, in CI on commit cadbb37, before
the keepers; doc/failures/84). The keepers give CT a channel to VIN while
held (doc/failures/89); the figures above are with them.

A fast power cycle. The bench's falls take 20 us and stop at 0.2 V; through
them the phases stay exclusive and CT at most 0.3 V over VIN (table above).
A fall to 0 V in 2 us outruns the lockout: the input is gone before HOLD
rises, so the keepers stay off and CT rides more than 0.3 V over VIN
(0.33 V at tt, 0.46-0.47 V at slow, 0.31 V at fast), past the bound of the
falling input's rows. A return 20 us later, in 5 us, was seen to overlap the
phases at slow (ss, 1.08 V, 0 C) before the lockout took hold: the lockout's
and keepers' nodes still hold charge from before the outage, so G1
(phase 1's G net) rises toward the rail while the input passes about
0.40-0.51 V, and a keeper and branch B's S3 and S4 are driven past half
swing together for about 0.54 us, every gate below about 0.51 V in that
overlap. The converter then restarts
as from a cold start, the output within 90 % about 15 us after the return
and the clock as before (SCRATCH, commit 9ca56dc: 10 Ohm source, IBIAS from
the input with 0.15 V of compliance, and at slow also with the reference
sagging with the input as on the benches, to the same figures). Neither the
specification's rows nor the project's run such a cycle, and no row is
missed by it.

With the IBIAS pin open, from a 100 us ramp on the extracted core (OPEN):

======  ===========  =================  =======
corner  overlap, ns  input current, uA  VOUT, V
======  ===========  =================  =======
tt      0            0.0042             4.1e-5
slow    0            0.00033            1.2e-6
fast    0            0.114              1.2e-3
======  ===========  =================  =======

(``make ibias-open`` at each corner on commit 39a12a5, the keepers counted
in the overlap; on commit be21167, before the duty loop, the input's
decoupling and the keepers, the same runs read 0.0014, 0.000048 and
0.061 uA.)

The input current is the mean over the last 20 us of a 140 us run. The
lockout holds both phases low while the pin carries no current: an NMOS on
the pin lets a leakage-lifted node reset its timer
(doc/failures/77-ibias-open-current-at-fast.rst); before it, leakage alone
released the phases at fast and the input drew 2.55 uA. The same node
holds the lockout's comparator input low, which took slow from 0.080 uA
to 48 pA and costs fast 11.9 nA of leakage (doc/failures/86). An open IBIAS pin
is a fault to be avoided, not a shutdown mode.

The picture is ``make plots``' start-up run at slow (its footnote names the
commit).

Layout
------

.. image:: layout.png
   :alt: ransc_power layout

The power core (ransc_power) is drawn by a klayout.db script,
layout/ransc_power.py (``make layout``), from the kit's PCells: 385.8 x 303.9 um,
0.117 mm2, of which 0.079 mm2 is MIM; DRC clean and LVS matched (CI). The eight
switches sit in one row at the centre line, the two branches mirror images, so
that each phase's gate net reaches a switch of each branch within 8 um; the
flying capacitors are two columns of four units, ABBA and BAAB, so a gradient
in either direction moves both branches alike, with equal strap lengths; the
reservoir is a 3 x 3 array with its bottom plate on VSS. A P+ guard ring on VSS
surrounds the NMOS switches (CB's N+ dips below ground at start-up), and every
N+ area is within 3.6 um of a substrate tie. Details: doc/layout.rst. The bias,
ring, lockout, non-overlap generator and drivers are not drawn.

Model
-----

model/ransc.sv is a real-number SystemVerilog model for a system testbench,
stepped phase by phase with the charge-sharing equations of section 3.3 of
Hirose et al. In every phase both branches conduct: the flying capacitor in
series offers a = VIN - vc, the one in parallel b = vc, each to VOUT through R,
the two switches of its path in series, so that::

  CFLY da/dt = -(a - VOUT)/R,   CFLY db/dt = -(b - VOUT)/R,
  (CRES + CLOAD) dVOUT/dt = (a + b - 2 VOUT)/R - ILOAD,

solved exactly in 32 steps a phase. With R = 0 this is the instantaneous
sharing of the reference. During the dead time every switch is open and the
reservoir and load capacitance alone carry the load; at each edge the plate
parasitics move with the plates. The input charge and the quiescent charge
are counted. The switches' resistance and the clock are the model's own laws:
R = RSW (1 + RV (VIN - 1.2)) and
f = F0 (IBIAS / 50 nA) (FA + code) / (FA + 4) (1 + FV (VIN - 1.2)).

Ports: ``VIN``, ``VSS``, ``IBIAS`` and ``ILOAD`` (real inputs, volts and amperes),
``TRIM`` (3 bits), ``VOUT`` (real), ``PH1`` (phase 1) and the figures of the last
whole period, ``IIN_AVG``, ``VOUT_AVG``, ``RIPPLE`` and ``EFFICIENCY``. Every
output is a number from time zero. Below VSTART (0.6 V) the clock is taken as
stopped.

The model bench (ransc/model.py) fits CFLY, CRES and CPT from the core's
netlist, RSW, RV and CPB from the core alone at the clock path's own period
and dead time at 2 and 10 uA and two supplies, F0, FA and FV from the clock
path and ring-only deck, and the quiescent current from the clock path. The
whole converter is never used in the fit; it is compared at the end (CI, tt):
the model's mean output is 0.55 mV from the transistors' at 5.26 uA, 1.2 V
(row model_vout), at most 1.80 mV at 1 and 15 uA, 1.08 V (row model_offfit),
and its ripple 1.008 times theirs at 5.26 uA (row model_ripple). The fitted
parameters and the model over 0.5-20 uA beside transistor points at 1, 5 and
15 uA, and over supply, are in doc/model_load.csv and doc/model_clock.csv
(RECORDS): at 1.2 V the model's output is +0.17, +0.55 and -0.29 mV from the
transistors' at 1.17, 5.26 and 14.97 uA, and its ripple 1.02, 1.01 and 0.98
times theirs; its clock at codes 0 and 7 is within 1.3 % of the transistors'
at 1.08 and 1.32 V, and it has no temperature term (0.8572 MHz at 0 C and
0.9417 MHz at 70 C on the transistors against its 0.8829).

``make model-test`` runs model/tb_ransc.sv in Icarus: with R = 0, the steady
state against the exact closed form of instantaneous sharing over 0.5-20 uA
and 1.08-1.32 V; with a large reservoir, no dead time and R = 10 kOhm, the limit
VIN/2 - I coth(1/(4 f R CFLY)) / (8 CFLY f); the input current against charge
conservation with and without R; and a ramp from VIN = 0. It fails on a
single-branch update and on Cfly counted twice (both planted in tests).

Where it holds: the mean output and efficiency at tt over 1-15 uA and
1.08-1.2 V, the ripple at 5 uA, the clock over supply at 27 C. Where it does
not: temperature (no term), start-up (the clock is taken as running from
0.6 V at once; the transistors hold both phases in the lockout), and any corner
but the one it was fitted at.

Standalone testbench
--------------------

benches/standalone.sp runs one RANSC in plain ngspice, outside signoff: the
kit's typical corner libraries (cornerMOSlv.lib mos_tt, cornerRES.lib
res_typ, cornerCAP.lib cap_typ) through the kit's start-up file
(SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice), the seven
schematic cells (the clock path, the duty loop, the lockout and the keepers)
and the extracted core included, and the instance::

  *    VIN VSS VOUT IBIAS TRIM2 TRIM1 TRIM0
  XDUT vin 0   vout ibias trim2 trim1 trim0 ransc

with 1.2 V in, 50 nA into IBIAS, code 4 tied and a 114 kOhm load with 10 pF.
``make standalone`` draws and extracts the core and runs it: on commit
e8ace87 it printed VOUT 0.5711 V with 16.6 mV peak to peak over 40-60 us,
5.01 uA into the resistor and 83.6 % efficiency (83.9 % on a919a5d, before
the duty loop, the input's decoupling and the keepers).

Logic
-----

RANSC has no logic: the trim is three static pins, and every gate of the clock
path is a current-starved analog gate biased from the trim mirror, simulated as
transistors. There is no digital block to synthesise, so no OpenROAD flow, no
reset test and no logic fault apply.

Not met, not built
------------------

From signoff/pending, which CI prints: the 3:2 mode is later work and not
designed (mode-3to2); the architecture's targets for the clock's law over
supply and temperature (+16.6 % at ff, 70 C, against 10 %; clock-law) and
for its mismatch sigma (6.3-7.1 % against 3-4 %; clock-mismatch-sigma) are
not met, though every crossing holds the specification's 0.8-1.2 MHz on
nominal devices, and every mismatch sample at its corner's own supply and
temperature; at 1.32 V and 0 C, samples of slow and fast were seen to fail,
below 0.8 MHz (section Clock and trim), where the specification binds no
mismatch; ngspice still stops on some decks with the input decoupled
(ngspice-stops: the benches rerun a stopped deck twice, and one point of
doc/clock_sweep.csv stopped all three ways); and CI takes longer than the
specification's aim of 30 minutes (ci-time: 2206 s, README), and on a
slower machine three benches ran over half their time-outs (bench-time: CI
on commit 482c04a, README). Every row of the specification, locked and the
project's, is met (README, Results).
