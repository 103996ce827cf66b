RANSC datasheet
===============

2:1 interleaved switched-capacitor step-down converter, IHP SG13G2
-------------------------------------------------------------------

RANSC turns a 1.08-1.32 V rail into about half of it for the subthreshold logic
domain of a low-power microcontroller: 0.573 V at 1.2 V in and 5 uA out, 83%
efficient with its clock, drivers and bias counted, from 0.117 mm2 of core. It
needs a 50 nA reference current and three static trim pins; it has no
regulation loop, no logic and no external component.

Every figure below names its run. The runs are:

``CI``
  ``bash .ci/run`` in a fresh clone of commit 5704465 with an empty HOME
  (SIGNOFF PASS for both configurations):
  ``signoff run`` of both configurations, every row at the corners tt (1.2 V,
  27 C), slow (ss, 1.08 V, 0 C, MIM and resistors at their slow corners) and
  fast (ff, 1.32 V, 70 C); the load, no-load and start-up benches simulate the
  **extracted** power core with the **schematic** bias, ring, non-overlap
  generator and drivers; the clock benches simulate the schematic clock path.
``MODEL``
  ``signoff sim signoff/ransc.toml model --corner tt --samples 0`` on commit
  b90a4e0 (10 min 49 s on one core of a shared machine): the model fitted from
  block runs and compared with three whole-converter runs, 5.26 uA at 1.2 V and
  1.14 and 14.82 uA at 1.08 V (**extracted** power core, **schematic** clock
  path). Not yet a CI run.
``RECORDS``
  ``make records`` on commit 5af8604: the model fitted the same way at tt, run
  over load and supply, with transistor points beside it (doc/model_load.csv,
  doc/model_clock.csv; their first lines name the commit). They were made with
  the earlier model (charge shared at once, an output offset R_FSL) and have
  not been regenerated with the present one.
``SWEEP``
  ``make sweeps``: the ring-only deck at each process's trim code over
  1.08/1.2/1.32 V and 0/27/70 C (doc/clock_sweep.csv, first line).
``CROSSINGS``
  ``make crossings`` on commit 978a6bb (doc/crossings.csv).

The cells are the same in commits a4c5c6a, 23a07bf and 5704465; CI on each gave
the same figures to the digits shown.

Sources: *extracted* (the drawn power core's extracted netlist with the
schematic clock path), *schematic* (all transistors from the hand-written
netlists), *model* (model/ransc.sv).

Design
------

::

   IBIAS (50 nA)   TRIM2..0 (static)
        |             |
   +----v-------------v---+ VN,VP +------------+ CK +-------------+ P1,P2 +-----------+
   | ransc_bias           |------>| ransc_ring |--->| ransc_nov   |------>| ransc_drv |x2
   | PMOS trim mirror     |       | 7 starved  |    | starved NAND|       | G, GB, GH |
   +----------------------+       | inverters  |    | + hold      |       | per phase |
                                  +------------+    +-------------+       +-----+-----+
                                                                               |  6 gate nets
   VIN ----------------------------------------------------------> +-----------v-----------+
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
its series phase only, and the reservoir alone carries the load in the other;
its output then falls by I/(4 Cfly f).

RANSC runs two branches in anti-phase, as section 3.4 of that paper builds it:
branch A is in series while branch B is in parallel, and the reverse, so that
the input feeds the output in both phases and each phase boundary hands the
load from one flying capacitor to the other. The output resistance halves to
1/(8 Cfly f), the ripple is set by half a period against the reservoir plus both
flying capacitors, and the input current has no idle half period (the
``interleave`` row holds the ratio of the charge drawn in the two phases,
0.996-1.010, CI). At each boundary the two flying capacitors meet the output at
nearly equal voltages, so little energy is lost to charge sharing (the loss of
two capacitors at different voltages sharing charge: Hayasaka et al., "Power
Electronics for Integrated Circuit Design", section 2).

The clock is a seven-stage current-starved ring oscillator (ransc_ring) whose
stages are starved from the trimmed bias (ransc_bias: Is = IBIAS (14 + code) /
96, 9.4 nA at code 4), followed by a current-starved NAND non-overlap generator
(ransc_nov) whose phases an undervoltage lockout (ransc_uvlo) holds low until
the input and a mirrored leg of Is release them,
so the series and parallel switches of a branch never conduct together, from
VIN = 0 and with IBIAS absent at tt and slow. Two inverter drivers (ransc_drv)
make three gate nets per phase: G (0..VIN) for S2 and the other branch's S4, GB
(VIN..0) for S1, and GH (VOUT..VIN) for S3, whose gate charge returns to the
output. Sizes and their reasons: doc/power.rst, doc/clock.rst and the comments
in cells/.

Pins
----

===========  =========  ==============================================================
pin          type       function
===========  =========  ==============================================================
VIN          supply     input, 1.08-1.32 V; also supplies the bias, clock and drivers
VSS          supply     ground and p-substrate
VOUT         output     about VIN/2; 5 uA rated, 10 pF of load capacitance assumed
IBIAS        input      50 nA reference current, sunk by the IP (from VIN in the benches)
TRIM2..0     input      static trim code, 1 = VIN; the code for the process corner is
                        picked by the trim procedure below (code 4 = 100 is the centre)
===========  =========  ==============================================================

Electrical characteristics
--------------------------

At 5 uA load (the benches' NMOS mirror sink, set to 5 uA; it measures 5.10 uA
at slow and 5.26-5.40 uA at 1.2 V, CI) plus 10 pF, 50 nA into IBIAS, the
process's trim code. Min and max are over tt, slow and fast; typ is tt.

==============================  =======================  ========  ========  ========  =====  ==========  =========
parameter                       condition                min       typ       max       unit   source      run
==============================  =======================  ========  ========  ========  =====  ==========  =========
output                          VIN = 1.08 V             0.5086    0.5126    0.5157    V      extracted   CI
output over VIN/2               corner's own supply      0.9419    0.9542    0.9638           extracted   CI
efficiency (all input power)    VIN = 1.2 V              79.06     82.99     83.63     %      extracted   CI
output ripple, peak to peak     corner's own supply      13.47     14.64     14.64     mV     extracted   CI
no-load input current           tt only                            0.3975              uA     extracted   CI
start-up, 90% of final output   from the input ramp      7.07      12.49     14.81     us     extracted   CI
clock, trimmed                  corner's own supply      1.009     1.009     1.156     MHz    schematic   CI
clock, trimmed                  1.08/1.32 V, 0/70 C      0.937               1.156     MHz    schematic   CI
clock, code 4 (untrimmed)       corner's own supply      0.926     1.010     1.337     MHz    schematic   CI
clock, 10 mismatch samples      tt                       0.905               1.139     MHz    schematic   CI
dead time at the switch gates   corner's own supply      28.8      46.5      78.2      ns     schematic   CI
dead time, 10 mismatch samples  tt                       42.3                50.3      ns     schematic   CI
phase 1 duty                    corner's own supply      37.8      44.0      44.0      %      schematic   CI
phase balance (high times)      corner's own supply                2.6       7.4       %      schematic   CI
series/parallel overlap         start-up, every corner             0                   ns     extracted   CI
CB lowest at start-up           every corner             -0.199                        V      extracted   CI
model output minus transistors  tt, 1.2 V, 5.26 uA                 0.28                mV     model       MODEL
the same, off the fit (worst)   tt, 1.08 V, 1.14/14.82 uA           2.08                mV     model       MODEL
model ripple over transistors'  tt, 1.2 V, 5.26 uA                 1.016                      model       MODEL
clock against the trim table    tt, the process's code             +0.41               %      extracted   CI
==============================  =======================  ========  ========  ========  =====  ==========  =========

Over load (RECORDS, tt, 1.2 V): see `Load`_.

Limits of the specification that these meet: output at least 0.45 V at 1.08 V;
efficiency at least 60% (stretch 75%); ripple at most 30 mV; clock within 20% of
1 MHz after trim; start-up within 100 us; no-load current at most 0.4 uA at tt;
the model within 15 mV (and, the project's rows, within 15 mV off its fit and
its ripple within 20%). The clock before trim (a reported stretch row) reads
1.337 MHz at fast, outside 0.8-1.2 MHz: the trim exists for that.

Load
~~~~

.. image:: load.png
   :alt: mean output, efficiency and ripple against load current at tt, 1.2 V: model
         curve and transistor points

The model's curve is the earlier model's, fitted at tt from block runs at 5 uA
(RECORDS, not regenerated; see `Model`_); the points are the whole converter at
1, 5 and 20 uA set (1.17, 5.26 and 19.75 uA measured), with that model run again
at each measured current (RECORDS):

===========  ==================  =================  ==================
load, uA     mean VOUT, V        efficiency, %      ripple p-p, mV
             transistors/model   transistors/model  transistors/model
===========  ==================  =================  ==================
1.17         0.59341 / 0.59322   59.01 / 58.45      3.21 / 4.69
5.26         0.57253 / 0.57224   82.99 / 82.70      14.64 / 21.05
19.75        0.50154 / 0.49785   80.46 / 79.80      56.94 / 79.02
===========  ==================  =================  ==================

The output falls by about 5.1 mV per uA (1/(8 Cfly f) and the switches'
resistance with the reservoir); at 20 uA it is still 0.50 V at 1.2 V. The
efficiency is best near 10 uA (84.6%, model) and falls at light load, where the
0.27 uA of the bias, clock and drivers weighs more (59% at 1.17 uA). That model
held the mean output within 0.3 mV up to 5 uA and 3.7 mV at 20 uA, and the
efficiency within 0.7 points, but its ripple was 1.4-1.5 times the
transistors': it shared the charge at once at each boundary, where the switches
spread it over about a hundred nanoseconds (doc/failures/61). The present
model shares it through the switches' resistance: at 5.26 uA, 1.2 V it gives
0.57281 V, 82.84% and 14.88 mV against the transistors' 0.57252 V, 82.99% and
14.64 mV (MODEL), and at 1.08 V 0.53359 V at 1.14 uA and 0.46310 V at 14.82 uA
against 0.53347 V and 0.46518 V (MODEL).

Trim procedure
--------------

The clock is trimmed once per process corner, not per die: ransc/trim.py
(``make trim``) takes the bias and ring with the non-overlap generator as their
load (benches/ring.sp), on nominal devices at 1.2 V and 27 C, and picks the 3-bit
code whose clock is nearest 1 MHz by successive approximation, four runs (codes
4, then 2 or 6, then the odd neighbour, then the code above the one found when
it is nearer). It refuses a clock that does not rise with the code. The table
it writes, benches/trim_codes.csv, is the one the benches read, and the clock
bench fails when its own search picks another code. The whole converter, at
tt (the search's own conditions), must run within 5% of the table's clock for
its code (the ``trim_order`` row, +0.41% in CI): the clock bench wires the bias
cell itself, so this is what checks the order of the trim pins in the top cell.

=======  ====  =======================================
process  code  clock at the search, MHz (make trim)
=======  ====  =======================================
tt       4     1.0101
ss       6     1.0006
ff       1     1.0004
=======  ====  =======================================

Each process keeps a spare code on either side. How the code holds over supply
and temperature:

.. image:: clock.png
   :alt: clock against supply at 0, 27 and 70 C for ss, tt and ff at their trim codes

At its own code, each process's clock moves over 1.08-1.32 V and 0-70 C by
-5.9 to +9.3% at tt, -5.7 to +8.3% at ss and -6.2 to +15.8% at ff, the ff
excursion all at 70 C (SWEEP). The architecture's target of +-10% is missed at
ff, hot: the bias mirror gives more starving current there (design review R13;
signoff/pending, clock-law). The clock runs faster at the lower supply,
except at ff and 70 C, where it is flat within 1.2%. The model's supply law (FV = -0.24
per volt) follows the clock path within 1.5% at codes 0 and 7 at 1.08 and
1.32 V; it has no temperature term, and the clock path at code 4 and 1.2 V reads
0.985 MHz at 0 C and 1.072 MHz at 70 C against the model's 1.009 MHz (RECORDS).

The crossings of the supply and temperature ranges hold in CI on the clock bench
at each corner's code (``clock_crossings``: 0.937-1.156 MHz over 1.08/1.32 V and
0/70 C at tt, slow and fast), and the crossings of process with passives (MIM at
its low corner with ff, its high corner with ss) hold on the extracted core
(CROSSINGS: every row met; worst efficiency 76.5% and ripple 17.2 mV, fast
transistors with the small MIM).

Start-up
--------

.. image:: startup.png
   :alt: VIN, VOUT and branch A's bottom plate during start-up at the slow corner

From the input ramp (0 to VIN in 5 us) the output reaches 90% of its final
value in 16.6 us at tt, 18.7 us at slow and 13.0 us at fast (``signoff sim
... startup --corner C --samples 0``, extracted core, cells of commit
1a4b391; CI on commit 5704465, before the lockout, gave 12.5, 14.8 and
7.1 us). An undervoltage lockout (ransc_uvlo) holds both phases low until
the input passes two PMOS thresholds (0.77 V at tt, 0.95 V at ss 0 C, 0.49 V
at ff 70 C, rising; about 0.15-0.25 V of hysteresis) and Is has charged its
timer, so no series and parallel switch of one branch are both driven past
half swing at any time once VIN passes 0.4 V, from a 5 us or a 100 us ramp
(0 ns at tt, slow and fast, the same runs and ``startup_slow``). From the
100 us ramp the output is above 90% for good 7.0-8.5 us before the ramp
ends at every corner. S4 pulls CB to
VSS harder than S3 pulls CT, so CB dips to -0.199 V at worst (fast, CI) and
CT never exceeds VIN by more than 7 mV.
The picture is a run of the start-up bench at slow made by ``make plots`` (its
footnote names the commit, before the lockout): the switches stay off until
about 10.5 us after the ramp starts, 5.5 us after VIN has reached 1.08 V, while
the cold bias comes up and releases the hold; the output then settles within
about 4 us.

With the IBIAS pin open, from a 100 us ramp on the extracted core (``make
ibias-open CORNER=tt|slow|fast``, commit c496f10), the phases never overlap
and VOUT stays below 1 mV at tt, slow and fast; the input draws 8.4 nA at tt
but 0.37 uA at slow and 0.23 uA at fast, through the lockout's comparator
(doc/failures/54), and at ff and 70 C the bias cell still self-biases from its
own leakage (not yet mended: signoff/pending, ibias-open-fast).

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
N+ area is within 3.6 um of a substrate tie. Extracted wiring: 650 fF in all,
2.9/1.0/1.3 fF on the G/GB/GH nets. Details: doc/layout.rst. The bias, ring,
non-overlap generator and drivers are not drawn.

Model
-----

model/ransc.sv is a real-number SystemVerilog model for a system testbench,
stepped phase by phase with the charge-sharing equations of section 3.3 of
Hirose et al. In every phase both branches conduct: the flying capacitor in
series offers a = VIN - vc, the one in parallel b = vc, each to VOUT through R,
the two switches of its path in series, so that::

  CFLY da/dt = -(a - VOUT)/R,   CFLY db/dt = -(b - VOUT)/R,
  (CRES + CLOAD) dVOUT/dt = (a + b - 2 VOUT)/R - ILOAD,

solved exactly in 32 steps a phase (the difference a - b decays with R CFLY,
the sum with R CFLY (CRES + CLOAD)/(CRES + CLOAD + 2 CFLY)). With R = 0 this is
the instantaneous sharing of the reference. During the dead time every switch
is open and the reservoir and load capacitance alone carry the load; at each
edge the plate parasitics move with the plates (entering series, CPB is charged
through CFLY from VIN; entering parallel, CPT gives its charge to CFLY). The
input charge and the quiescent charge are counted. The switches' resistance
and the clock are the model's own laws:
R = RSW (1 + RV (VIN - 1.2)) and
f = F0 (IBIAS / 50 nA) (FA + code) / (FA + 4) (1 + FV (VIN - 1.2)).

Ports: ``VIN``, ``VSS``, ``IBIAS`` and ``ILOAD`` (real inputs, volts and amperes),
``TRIM`` (3 bits), ``VOUT`` (real), ``PH1`` (phase 1) and the figures of the last
whole period, ``IIN_AVG``, ``VOUT_AVG``, ``RIPPLE`` and ``EFFICIENCY``. Every
output is a number from time zero. Below VSTART (0.6 V) the clock is taken as
stopped. Parameters at tt, as the model bench fitted them (MODEL):

==========  ===========  =========================================================
parameter   value        from
==========  ===========  =========================================================
CFLY        21.66 pF     the core's netlist: four MIM units a branch, the kit's MIM
                         measured at the corner, plus the CT-CB wiring
CRES        76.21 pF     the netlist: nine units and VOUT's wiring to VSS
CLOAD       10 pF        the benches' load capacitor
CPT         61.7 fF      the netlist: CT's wiring to other nets
CPB         146.1 fF     fitted: the core alone's input current at 2 and 10 uA
                         (156.2 fF drawn)
RSW         3053 Ohm     fitted: the core alone's output at 2 and 10 uA, 1.2 V
RV          -1.93 /V     the same at 1.08 V (3759 Ohm)
F0          1.0088 MHz   the clock path at 1.2 V, code 4
FA          15.41        the ring-only deck at codes 0 and 7
FV          -0.240 /V    the clock path at 1.2 and 1.32 V
TDEAD       46.5 ns      the clock path's dead time at the switch gates
IQ0         265.6 nA     the clock path's input current at 1.2 V, less its rail divider
IQV         289 nA/V     the same at 1.32 V
==========  ===========  =========================================================

The core alone runs at the clock path's own period and dead time, at 2 and
10 uA and at the corner's supply and 0.12 V below it. At each supply RSW is the
resistance at which the model's output falls between the two loads as the
core's does (the output's slope, not its level, so no point is matched by
construction); CPB makes the model's input current the core's at the corner's
supply. The model then stands 0.37 mV above the core at both loads at 1.2 V,
0.59 mV at 1.08 V, and its ripple is 1.01-1.04 times the core's (MODEL, the
bench's log). The whole converter is never used in the fit; it is compared with
the model at the end: 0.28 mV at 5.26 uA, 1.2 V (row model_vout), 0.12 mV at
1.14 uA and 2.08 mV at 14.82 uA, 1.08 V (row model_offfit), ripple 1.016 times
the transistors' at 5.26 uA (row model_ripple; all MODEL). ``make model-test``
runs model/tb_ransc.sv in Icarus: with R = 0, the steady state against the
exact closed form of instantaneous sharing over 0.5-20 uA and 1.08-1.32 V; with
a large reservoir, no dead time and R = 10 kOhm (RV 0.5 /V), the limit
VIN/2 - I coth(1/(4 f R CFLY)) / (8 CFLY f), which is VIN/2 - I/(8 CFLY f) for
small R and VIN/2 - I R/2 for large; the input current against charge
conservation with and without R; and a ramp from VIN = 0. It fails on a
single-branch update and on Cfly counted twice (both planted in tests).

Where it holds: the mean output and efficiency at tt over 1-15 uA and
1.08-1.2 V, the ripple at 5 uA, the clock over supply at 27 C. Beyond the
fitted loads R stays at its 2-10 uA value, while S2 and S3, driven by
VIN - VOUT, conduct better as VOUT falls: at 14.8 uA, 1.08 V the model is
2.1 mV low. Where it does not hold: temperature (no term), start-up (the clock
is taken as running from 0.6 V at once; the transistors hold both phases until
the bias is up), and any corner but the one it was fitted at. The fit
(ransc/model.py) reads its corner from the header it is given, but it has been
run at tt only. Its long records are ``make records`` (not regenerated with
this model).

Logic
-----

RANSC has no logic: the trim is three static pins, and every gate of the clock
path is a current-starved analog gate biased from the trim mirror, simulated as
transistors. There is no digital block to synthesise, so no OpenROAD flow, no
reset test and no logic fault apply.

Not met, not built
------------------

From signoff/pending, which CI prints:

* The 3:2 mode for a 1.5 V input is later work; it is not designed.
* The clock before trim (a stretch row) reads 0.926-1.337 MHz at code 4 (CI).
* Plan targets of the architecture that the rows do not hold: the clock's law
  over supply and temperature at ff (within the rows, but not with 5% to spare
  at fast, 1.32 V, 70 C: 1.156 MHz); the clock's mismatch sigma (8.1%, target
  3-4%); the dead time at fast (78 ns, target 20-60 ns); the IBIAS-open case at
  ff, 70 C.
