Clock: ransc_bias and ransc_ring
================================

Seven current-starved inverters (ransc_ring) run from a trimmed bias
(ransc_bias). The weak side of each stage is one PMOS unit of the VP diode
(Ip); the strong side is k = 8 times that, from the VN diode. A starved
two-stage buffer makes CK. The trim code is picked per process corner at
1.2 V, 27 C, nearest 0.89 MHz (ransc/trim.py, section "Trim target"), and
then holds over supply and temperature.

Runs named "scratch" below are design decks outside signoff (ransc_bias alone,
or bias + ring with an inverter or the non-overlap generator as load), not
kept in the project; their figures are design estimates. The others are the
project's own commands, on the commit named.

Bias
----

::

  IBIAS -> NMOS diode, 8 units  --(8:1)-->  6.25 nA -> PMOS diode vt, 13 units
  vt -> PMOS legs 14 + 1 + 2 + 4 units, switched by TRIM into VN
  Is = IBIAS (14 + code) / 104 into the VN diode; a copy into the VP diode (3 x 2 units)
  ring weak side, one VP unit 6% longer: Ip = 0.96 x 2/3 Is = 5.5 nA at code 4
  IBIAS -> half-size copy of the 8:1 output, 3.1 nA -> VPFIXED diode (2 units)

The VN diode and its copy into the VP diode are each two w = 0.3 um, l = 4 um
fingers by 12 in series: the W/L of the first cut's single-finger stack of 6,
at four times its area, since that pair was the largest term of the clock's
mismatch (doc/failures/16-clock-mismatch-doubled.rst, 71). The trim diode's
13th unit (12 before) scales every code by 12/13 and so places the codes
about the trim target with each process keeping its code (section "Trim
target").

The non-overlap generator is starved from untrimmed references, so that its
dead time does not follow the ring's trim code: its NMOS starving devices
mirror the IBIAS diode itself, whose gate sits at the VN diode's voltage at
code 4 (247.7 against 246.3 mV at tt, 1.2 V, 27 C), and its PMOS ones the
VPFIXED diode (869.6 against VP 871.8 mV; scratch .op of ransc_bias, the
cells of the commit that added it). A first version with its own diodes on
Is/3 started too slowly (doc/failures/72-untrimmed-reference-slow-start.rst).
Each of its starving devices is drawn in fingers of its reference's width,
0.15 um for the NMOS (as the IBIAS diode's) and 0.3 um for the PMOS (as the
VPFIXED diode's): a wider single finger mirrored 121.5 nA at ss, 0 C against
49.6 nA at ff, 0 C, fingers of the reference's width 115.1 and 134.8 nA,
and the dead time's spread over process went with it
(doc/failures/74-dead-time-at-fast.rst).

Why it divides in PMOS: doc/failures/11-bias-diode-triode-at-ff-hot.rst; why
Is was 9.4 nA (now 8.65 nA at code 4) and the trim units are single l = 4 um devices:
doc/failures/13-bias-chain-slow-start.rst.

Drain-source voltage of every mirror device, as a stack from its top drain
to its bottom source (a stack of equal devices with one gate is one long
device), least over each group of corners: scratch .op of ransc_bias alone,
50 nA into IBIAS, commit c035598, codes 0 and 7; tt at 1.08 / 1.2 / 1.32 V
and 0 / 27 / 70 C, ss ff sf fs at 1.2 V, 27 C and the four crossings of
1.08 / 1.32 V with 0 / 70 C. 4 Ut is 118 mV at 70 C.

=====================  ==============  =========================
device                 least Vds, mV   where
=====================  ==============  =========================
input diode (IBIAS)    148             ff, 70 C (any supply)
its copy               714             ss, 0 C, 1.08 V
PMOS trim diode (vt)   154             ff, 70 C
base and trim legs     748             ss, 0 C, 1.08 V, code 7
VN diode               152             ff, 70 C, code 0
copy into VP           670             ss, 0 C, 1.08 V, code 7
VP diode (Vsg)         227             ff, 70 C, code 0
=====================  ==============  =========================

The VN and VP diodes are lowest at code 0. Ip, one ring unit with its drain
at mid-rail, spans 5.04-5.41 nA at code 0 and 7.55-8.07 nA at code 7 over all
those corners (first cut: 12.5-18.9 nA at code 7, +50% at ff, 70 C). The
ring's own starving devices are copies too, but their drains move with every
edge; they are not in the table.

Start-up (scratch transient, bias + ring + non-overlap generator, 5 us input
ramp, commit c035598): within 5% of the final value after VIN passes 0.8 V,
VN in 6.4 us and VP in 8.1 us at ss, 0 C, 1.08 V (R1 allows 10 us); 5.3 and
6.1 us at tt, 1.2 V.

The clock law
-------------

A node rises at Ip until the next stage's pull-down wins, then falls at the
strong side. How far it must rise (the trip) sets the period. With the strong
side only 3 times the weak one (first cut), the pull-down wins only when the
input nearly closes the PMOS switch, near VIN - \|Vtp\|: the equal-starving law
f ~ Ip / (C (VIN - Vgs)), ss fast and ff slow, with a strong supply term
(doc/failures/12-untrimmed-spread-ring-law.rst). With a strong side of 6 or
more, the trip is the NMOS switch's threshold, f ~ Ip / (C Vgs): ff fast, a
small supply term, and a temperature term of its own (the threshold falls
when hot).

Starving ratio k
----------------

f in MHz at code 4, 1.2 V, 27 C, scratch bias + ring transients with an
inverter as load, the first-cut buffer (at k = 5 the final one):

=====  =====================  =====  =====  =====  ======
k      bias                   ss     tt     ff     spread
=====  =====================  =====  =====  =====  ======
3      first cut              1.204  0.991  0.713  1.69
6      first cut              1.516  1.513  1.337  1.13
10     first cut              1.596  1.738  1.877  1.18
4      corrected, Is 6.6 nA   0.794  0.922  1.090  1.37
5      corrected              0.859  0.956  1.086  1.26
6      corrected              0.913  0.999  1.106  1.21
8      corrected              0.964  1.053  1.148  1.19
=====  =====================  =====  =====  =====  ======

("corrected": the bias of note 11 with a = 16 and Is = 6.6 nA at code 4, the
ring's weak side one VP unit.) With the corrected bias the process term no
longer changes sign: it is least from k = 6 on. The supply term falls with k,
since VIN enters only through the falling edge, at k times the rise current:
at 27 C, tt, 1.08 and 1.32 V move f by +10.9% and -8.4% at k = 3 (first cut,
old doc/clock_sweep.csv) and by +3.8% and -2.8% at k = 8 (final sweep
below). The temperature term does not fall with a smaller k (ff, 1.08 V,
70 C against 1.2 V, 27 C: +12.9% at k = 5, +14.7% at k = 8, same scratch
decks). k = 8 is chosen: least spread and least supply term.

Trim range a
------------

Spread at code 4, 1.2 V, 27 C, in the final ring deck (benches/ring.sp,
bias + ring + non-overlap generator; ``python3 -m ransc.trim --table``):
ss 0.908, tt 1.017, ff 1.183 MHz, S = 1.30. With one code spare at each end,
a <= (6.5 - 0.5 S) / (S - 1) = 19.5. a = 14 is kept: range 1.41, step 1/14 at
code 0, nearest-code error at most 1/(2 (a + 1)) = 3.3%. Codes picked:
tt 4, ss 6, ff 1 (benches/trim_codes.csv). With the bias of
doc/failures/71 and the trim diode at 13 units (``make trim``, cells of
commit f45d984) code 4 gives ss 0.832, tt 0.928, ff 1.086 MHz (S = 1.31),
and the codes picked are still tt 4, ss 6, ff 1 (0.928, 0.919, 0.929 MHz).

Drift at each process's own code
--------------------------------

doc/clock_sweep.csv (``python3 -m ransc.trim --sweep``, ring deck, nominal
devices). The four crossings against 0.84-1.14 MHz (the window with 5% to
spare):

=======  ====  ================  ================  ================  ================
process  code  1.08 V, 0 C       1.08 V, 70 C      1.32 V, 0 C       1.32 V, 70 C
=======  ====  ================  ================  ================  ================
tt       4     1.026 (+0.9%)     1.114 (+9.5%)     0.957 (-5.9%)     1.056 (+3.8%)
ss       6     1.027 (+2.4%)     1.091 (+8.7%)     0.945 (-5.8%)     1.006 (+0.2%)
ff       1     0.980 (-2.8%)     1.161 (+15.1%)    0.945 (-6.3%)     1.153 (+14.4%)
=======  ====  ================  ================  ================  ================

(commit f15af81; changes against the same code at 1.2 V, 27 C: tt 1.017,
ss 1.003, ff 1.008 MHz. doc/clock_sweep.csv now holds the sweep of commit
5af8604, after the NOV was resized, which loads the ring a little
differently: tt 1.022 (+1.1%), 1.105 (+9.3%), 0.951 (-5.9%), 1.040 (+3.0%);
ss 1.024 (+2.3%), 1.084 (+8.3%), 0.943 (-5.7%), 1.000 (-0.1%); ff 0.970
(-3.0%), 1.145 (+14.5%), 0.938 (-6.2%), 1.159 (+15.8%), in the columns above.) With a full nearest-code error of 3.3% either
way on top of the drift, tt spans 0.910-1.131 and ss 0.911-1.123 MHz, inside
0.84-1.14; ff spans 0.906-1.189 MHz and misses the 5% spare when hot (1.161
and 1.153 MHz at the code picked), inside 0.8-1.2 but not 1.14. The cause is the
one-sided law's temperature term, +14-15% from 27 to 70 C at ff against
+4-10% at tt and ss (the NMOS switch threshold falls furthest at ff); the
bias adds about 2% of it (Ip at code 0, ff: 5.19 nA at 27 C, 5.32 nA at
70 C). It stays open: an Is that falls with temperature (a PMOS mirror whose
output devices sit a threshold step below the diode) would cancel it, at a
cost in matching or start-up time not yet worked out.

Trim target
-----------

The target at 1.2 V, 27 C is a design choice inside the window, taken from
the measured law rather than the window's middle. At each process's own code
the crossings lie between about 6% under the search's figure (1.32 V, 0 C,
every process) and 16.5% over it (ff, 1.32 V, 70 C, the hot coefficient of
the NMOS switch threshold), and mismatch and the nearest-code step come on
top of both ends; the later 3:2 mode runs the fast corner at 1.65 V, where
the ring-only deck at code 1 read 1.1996 MHz against 1.0109 at 1.2 V, 27 C.
With the target at 1 MHz the fast corner ran 1.9% under 1.2 MHz and its
mismatch samples could not all hold. The target was lowered to 0.94 MHz,
and the trim diode's 13th unit moved the codes down with it, so every
process kept the code it had and its spare codes: fast then read 1.0887 MHz
(clock bench, below), and the ring-only deck at ff, 1.65 V, 70 C, code 1
(resistors bcs, MIM wcs; ransc.trim's ring_frequency outside signoff,
commit b08e2b6) read 1.1303 MHz, under 1.14. The low end pays:
slow, 1.32 V, 0 C is the lowest crossing (table below).

Settled and on the mismatch samples of every corner, 0.94 MHz still left
the top end short: fast's sample 6 read 1.2012 MHz (clock fast, commit
611bab7; doc/failures/75-fast-clock-samples-over-window.rst), and the
no-load current on the tt sample whose clock runs 13% fast read 0.4079 uA
(doc/failures/76-noload-on-samples.rst). The target is now 0.89 MHz and the
ring's weak side 6% longer than a vp-diode unit (4% less current), so that
every process keeps its code: tt 4, ss 6, ff 1 at 0.8905, 0.8790 and
0.8990 MHz (``make trim``, benches/trim_codes.csv). The room that this leaves
at each end, the lowest and highest of the samples and crossings against
0.8 and 1.2 MHz, is in the datasheet (run CI).

CK duty
-------

Scratch bias + ring transients with the non-overlap generator as load, CK
high time over its period at half the supply, each process at its own code
(sf and fs at code 4):

=======  ====  ===========
process  code  duty, %
=======  ====  ===========
tt       4     48.3-50.2
ss       6     46.1-48.0
ff       1     49.9-54.2
sf       4     50.7-53.0
fs       4     46.3-48.5
=======  ====  ===========

Each range is over 1.2 V, 27 C and the four crossings of 1.08 / 1.32 V with
0 / 70 C (commit f15af81; doc/failures/15-ck-duty-over-process.rst).

Clock bench
-----------

``signoff sim signoff/ransc.toml clock --samples 0`` at tt, slow and fast,
and with ``--at vdd=1.08,1.32 --at temp=0,70`` at each (commit f15af81).
freq_mhz, the trimmed clock at the corner's own code; the search picked the
table's code in every run:

=======  ====  ===========  ============  ============  ============  ============
corner   code  own V, T     1.08 V, 0 C   1.08 V, 70 C  1.32 V, 0 C   1.32 V, 70 C
=======  ====  ===========  ============  ============  ============  ============
tt       4     1.018        1.027         1.116         0.958         1.056
slow     6     1.029        1.029         1.092         0.946         1.006
fast     1     1.138        0.980         1.161         0.945         1.138
=======  ====  ===========  ============  ============  ============  ============

All fifteen lie in 0.8-1.2 MHz (first cut: 0.709-1.349 over the same
crossings); all but fast at 1.08 V, 70 C lie in 0.84-1.14. The untrimmed
clock (code 4, reported) ranges 0.855 (slow, 1.32 V, 0 C) to 1.345 MHz
(fast, 1.08 V, 70 C).

The same runs print nonoverlap_ns of 14.6 at tt, -0.17 at slow and 4.0 at
fast: the non-overlap generator has not yet been resized to the new VN and
VP (doc/failures/14-nov-dead-time-on-denser-vn.rst).

Mismatch (``signoff sim signoff/ransc.toml clock --corner tt --samples 10``,
commit f15af81): the clock of the ten fixed-seed samples at code 4 spans
0.908-1.148 MHz, inside 0.8-1.2, but with a sigma of 0.082 MHz (8.1%),
twice the plan's 3-4% (first cut: 0.919-1.061 MHz). The bias alone is not
the cause: one ring unit's current on VP varies by 6.4% over 30 seeds of
ransc_bias (scratch .op, the probe's own mismatch included) against 6.0% for
the first-cut bias. Open: doc/failures/16-clock-mismatch-doubled.rst.

After the bias change
---------------------

The bias of doc/failures/71 (vn diode and its copy at four times the area,
trim diode at 13 units), the trim target at 0.94 MHz and the non-overlap
generator on the untrimmed references (doc/failures/72), schematic of the
clock path, commit ea9d060:

===================================  ====  ========  =========  ==========  ========
run                                  code  freq MHz  untrimmed  dead time   balance
===================================  ====  ========  =========  ==========  ========
tt (1.2 V, 27 C)                     4     0.9298    0.9287     48.4 ns     2.63 %
fast (1.32 V, 70 C)                  1     1.0887    1.2554     73.6 ns     8.36 %
fast, 1.08 V, 0 C                    1     0.8944    1.0542     71.2 ns     2.88 %
fast, 1.32 V, 0 C                    1     0.8710    1.0192     86.7 ns     2.64 %
===================================  ====  ========  =========  ==========  ========

(``signoff sim signoff/ransc.toml clock --corner tt`` and ``--corner fast
--samples 0``; the search picked the table's code in each.) Slow at its own
1.08 V, 0 C (``--corner slow --samples 0 --at vdd=1.08 --at temp=0``, same
commit): code 6, 0.9442 MHz, untrimmed 0.8510, dead time 26.4 ns, balance
7.38%. The crossings at 70 C at fast and those of tt and slow were not
rerun on this commit. A corner's run takes about 4.5 minutes here (search,
untrimmed ring and clock deck, six simulations, on a shared machine); a
mismatch sample about 2 minutes, since it takes its code from the table. Fast now runs
9% under 1.2 MHz where it ran 1.9% under. Dead time is still over 60 ns at
fast (doc/failures/74).

Mismatch, scratch ring-only deck at tt, code 4, seeds 1-6 (doc/failures/16):
sigma(f) 3.80% against 6.91% with the cells of commit fcf886b. On the
clock bench's own samples at tt (same run as the table):
ten fixed-seed samples at code 4 span 0.855-1.051 MHz, mean 0.932, sigma
6.2% (8.1% before), inside 0.8-1.2 MHz; dead time 44.4-51.3 ns (at least
10 ns); phase balance up to 18.2% (sample 10). Sample 1 stopped on a
waveform whose last point ngspice wrote twice; read again with
ransc/measure.py taking such a point once (commit of this page), the same
run in its own folder gives 0.8621 MHz, 48.3 ns, 5.1%. The scratch seeds
read lower than the bench's sigma; the trim mirror's term (3.1% alone) is
still in, and the plan's 3-4% is not reached.
The samples' mean sits a few per cent under the corner's nominal figure in
both the scratch runs (0.886 against 0.928 MHz) and the bench. Phase balance
exceeds 10% on samples 3 and 6 (doc/failures/73).

No-load current at tt (``signoff sim signoff/ransc.toml noload --corner tt
--samples 0``, extracted core, commit ea9d060): 0.3724 uA against 0.3975 uA
on 5704465, 25.1 nA freed. ``make budget`` (schematic core, which has no
plate loss) finds 15.2 nA of it in the blocks; the rest is the extracted
core's plate loss, which scales with the clock (not split by a run). Block
by block, nA, commit fcf886b then ea9d060: bias 25.6 / 27.1,
ring 49.9 / 45.9, non-overlap 55.3 / 50.5, drivers 39.1 + 39.8 / 35.0 +
35.8, total 257.1 / 241.9 (bench bias 50 in both).

Dead time held over process
---------------------------

The generator's starving devices in fingers of their references' width
(doc/failures/74, attempt 3), the lockout of doc/failures/77-78, schematic of
the clock path, ``signoff sim signoff/ransc.toml clock --corner X --samples 0``
in a scratch copy with the cells of commit 4691b45 (fast also with its ten
samples):

========  =====================  ==============  ===================
corner    dead time, own supply  over crossings  phase balance, own
========  =====================  ==============  ===================
tt        44.5 ns                37.1-52.3 ns    3.47 %
slow      36.6 ns                34.8-49.7 ns    8.56 %
fast      51.3 ns                38.9-57.7 ns    5.92 %
========  =====================  ==============  ===================

Before, 26.4-36.8 ns at slow and 59.2-86.5 ns at fast. The searches picked
the table's codes and the clocks moved by under 0.1 %. On the fast samples,
dead time 45.5-54.3 ns and phase balance 1.28-24.13 % (7 of 10 over 10 %,
against 9 of 10 before). The figures of the design are CI's (README).


Duty loop
---------

The phases' balance on the mismatch samples followed CK's duty
(doc/failures/73; the design review, R36): CK's high time is three starved
rises of the ring and its low time four, and each rise's mismatch enters the
difference once. On the cells of commit c6ab940 the clock bench read up to
24.13 % at fast sample 3 (CI on 9d851a7), where a scratch probe of every
ring node showed CK high for 40.8 % of the period against 50.3 % on the
nominal devices (r7, the buffer's input, peaking at 0.69 against 0.78 V).
The ring at twice the clock with a divide-by-two would make both phases from
one edge, but its nodes cost 30-40 nA more, and the tt samples had 8 nA left
under 0.4 uA; a three-stage ring at twice the clock keeps the node charge
but raises the clock's sigma by about the square root of 7/3, which the
fast samples' margin to 1.2 MHz does not hold. So the phases' widths are
made equal by a loop, at the ring's power.

The loop is its own cell, ransc_duty; its output VC is the gate of the
ring's b1 pull-up (ransc_ring's port VC). It is the last instance in the top
cell and in the decks that wire the blocks themselves: ngspice draws each
device's mismatch in instance order, so with the loop last every block before
it keeps the draw it had on the fixed-seed samples before the loop was
added (with the loop inside ransc_ring and the clock deck's decoupling
before the blocks, the draws moved, and a new tt sample ran at 0.7908 MHz,
under the locked 0.8; doc/failures/80). The control node vc is the gate of b1's
pull-up: b1's rise after r7 falls sets CK's fall, which ends phase 1 and,
after the generator's dead time, starts phase 2, so the boundary between the
phases moves while CK's rise and the dead times stay. Two pumps, each always
on: Is/2 down (a stack of the VN diode's fingers at half its width) and Is/2
up (the VP diode's unit at twice its length). Transmission gates driven by
both polarities of the driver outputs steer the down pump to vc while G1 is
high and the up pump while G2 is high, and each to a node dm otherwise, so a
pump's stack never empties or refills (the offset of notes 80 and 83). At
the loop's point the charges are equal and so are the phases' widths at the
switch gates, whatever the ring's duty. dm is held by a PMOS diode of the
pull-up's width on an Is/8 sink, 30-100 mV under vc at the corners and samples, and
vc is preset to dm while HOLD is high. vc sits on a 74 fF MIM capacitor.

Sizes, each tried in scratch clock decks (doc/failures/80): b1's pull-up
narrow and long (w = 0.15, l = 8 um), so that vc sits about 0.4 V under
VIN, where a switch that is off between dm and vc sees 0.3-0.4 V of reverse
drive and leaks little at fast and hot; the steering PMOS 0.3 um long for
the same reason (minimum ones left up to 9 % of offset on the fast samples,
1 um ones their own channel charge), with an NMOS beside each because vc is
only about 0.6 V at slow; pumps at Is/2 (at Is the loop cost 9.7 nA at tt);
a MIM capacitor, not a MOS gate, which at fast drained vc.

It is an integrator: each period vc moves by the pumps' charge difference,
(Is/2)(T1 - T2), over 74 fF, and the balance follows vc through b1's
pull-up within the same period. With no pole of its own it cannot ring,
and its gain per period is well under one: in scratch clock decks on the
cells of commit 47f2927 the error left after each period over the error
before it reads 0.78-0.89 at tt, slow and fast once the first periods are
past, falling steadily with no overshoot:

=========  ==========  ===================================================  =======
corner     first edge  signed balance, %, at periods 1, 3, 5, 7, 9, 11, 13  settled
=========  ==========  ===================================================  =======
tt         19.8 us     -15.7 -10.9 -6.6 -3.4 -1.0 +0.5 +1.6                 +2.9
slow       22.6 us     -10.7 -8.6 -6.5 -4.8 -3.3 -2.3 -1.6                  -0.6
fast       15.6 us     -54.7 -23.7 -16.4 -10.7 -6.3 -3.0 -0.7               +3.4
fast, 3    15.1 us     -45.2 -33.8 -26.5 -20.1 -14.2 -8.6 -4.1              +1.0
=========  ==========  ===================================================  =======

(fast, 3 is the fixed-seed mismatch sample 3, 24.13 % without the loop.)
The clock bench reads its figures once the period has settled, 14-20
periods after the first edge, when the loop is within about 2 % of its
point.


In CI (README, Results), the clock bench on the loop reads the phases'
balance at 3.21, 1.34 and 3.56 % at tt, slow and fast and 0.19-4.88 % over the
thirty fixed-seed samples, where CI on 9d851a7 read 1.14-24.13 %, 18 of 30
over 10 %. The loop lowers the clock by about 1 % (its pumps load VN and VP;
the trim search at tt reads 0.8831 MHz at code 4 where it read 0.8906), which
the trim table follows with the same codes; the samples' clock spans
0.8139-1.1766 MHz. Its cost is in the no-load budget: about 1 nA at tt in
scratch clock decks (the clock path's input current less the drivers'
divider, 247.6 nA on the cells of commit 47f2927 against 246.4 nA on those
of 35ab869, whose b1 pull-up sat on VP), against
the 8 nA that the tt samples had left; the no-load row on the tt samples
reads 0.3971 uA at most in CI, with the lockout's new sink
(doc/failures/84) and the top plates' keepers (doc/failures/89) in it too
(0.3958 uA before the keepers). In ``make budget`` (commit c37bbe9) the
loop's own supply carries 6.5 nA.
