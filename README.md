# RANSC: 2:1 interleaved switched-capacitor step-down converter, IHP SG13G2

RANSC turns a 1.08-1.32 V rail into a near-half supply (about 0.57 V at 1.2 V
and 5 uA) for the subthreshold logic domain of a low-power microcontroller. Two
series-parallel 2:1 branches run in anti-phase, so the input feeds the output in
both clock phases (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC
Voltage Converter for Subthreshold MOS LSIs", sections 3.1-3.4). The clock is a
seven-stage current-starved ring with a current-starved NAND non-overlap
generator, both biased by a mirror of a 50 nA bench current with a 3-bit trim on
pins; plain inverter buffers drive the switch gates. A duty loop (ransc_duty)
pumps a capacitor from both phases' switch gates and sets the pull-up of the
ring's CK buffer, so the two phases' widths stay equal whatever the ring's own
duty (doc/clock.rst, Duty loop). While the undervoltage lockout holds the
phases, two keepers (ransc_hold) tie each flying capacitor's top plate to the
input, so that a falling input does not leave it riding over VIN on S1's
junction while the lockout holds (doc/failures/89); a fall to 0 V in 2 us
outruns the lockout, and the keepers stay off (datasheet, Falling input).
Every block is hand-written SPICE in sg13_lv devices and cap_cmim; the power
core is drawn by a klayout.db script (layout/ransc_power.py) and judged on its
extracted netlist; a real-number SystemVerilog model (model/ransc.sv) is fitted
to block simulations.
RANSC has no logic: the trim is three static pins and every gate of the clock
path is a current-starved analog gate simulated as transistors, so there is no
synthesis flow, reset test or logic fault.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): the design, pins,
electrical characteristics with the run behind each figure, the trim procedure,
start-up, layout, the model and what is not met.

```
 IBIAS (50 nA in)   TRIM[2:0] (static pins)
      |               |
  +---v---------------v--+ VN,VP +------------+ CK +-------------+ P1,P2 +------------+
  | ransc_bias           |------>| ransc_ring |--->| ransc_nov   |------>| ransc_drv  |x2
  | mirror, 3-bit trim   |------>| 7 starved  |    | starved NAND|       | inverter   |
  +----------------------+  VN,VP| inverters  |    | + 2-inv dly |       | buffers    |
                          +----->+-----^------+    +-------------+       +-----+------+
                          |            | VC  +------------+  G1 G1B G2 G2B       |
                          |            +-----| ransc_duty |<---------------------+
                          |                  +------------+                      |
                          |  (VN,VP also bias ransc_nov)   G1 G1B G1H G2 G2B G2H |
   ransc_uvlo --HOLD--> ransc_hold --HOLDK (holds ransc_nov)                      v
                        keepers ----CTA,CTB (while held: to VIN) ---> +----------------------+
 VIN ---------------------------------------------------------------> | ransc_power          |--> VOUT
 VSS ---------------------------------------------------------------> | branch A: ser P1,par P2
                                                                       | branch B: ser P2,par P1
                                                                       +----------------------+
```

Top cell `ransc VIN VSS VOUT IBIAS TRIM2 TRIM1 TRIM0` (cells/ransc.spice). The top
cell also holds the input's decoupling, two 75 x 75 um MIM units (16.9 pF) from VIN to
VSS, which the decks that wire the blocks without it carry too (doc/failures/87). Each
phase has three gate nets: G (0..VIN) for the series branch's S2 and the other
branch's S4, GB (VIN..0) for the series branch's S1, GH (VOUT..VIN) for the
parallel branch's S3.

## Results

Figures below come from one run of CI's script, `bash .ci/run`, in a fresh
clone of commit ef18288 with an empty HOME (this machine, 8 cores,
2026-12-25, 21:23 to 22:00, nothing else running): **exit 0**, wall time
2206 s, CPU time 248.1 min. `make test`: the model's Icarus testbench passed
and 218 tests passed. `signoff run signoff/ransc_power.toml`: **SIGNOFF
PASS** (DRC, LVS, extraction, core_ratio, the layout fault caught). `signoff
run signoff/ransc.toml`: **SIGNOFF PASS**, spec 35 of 35 items in 1861 s,
faults 4 of 4 caught in 284 s. Only SIGNOFF PASS is signed off. What
signoff/pending still lists, which CI prints, is the 3:2 mode (not
designed), architecture targets that no row holds, CI's time against the
specification's aim of 30 minutes, the benches' time against half their
time-outs on a slower machine (below), and the ngspice stops (section Runs
and the datasheet, Not met).

Two earlier runs of commit 0001e4c, whose cells and benches are the same,
printed the same figures to the last digit (values.csv identical): CI4
(20:14 to 20:56, one ngspice run of a make target beside it) exit 0, 2490 s,
255.8 CPU-min, rows 2125 s; CI3 (19:17 to 20:11, three more ngspice runs
beside it) exit 0, 3222 s, 250.8 CPU-min, with three benches over half
their time-out (clock 16.9 of 30 min, fall 7.5 of 15, model 10.9 of 15),
which is what a machine loaded beyond CI's own eight runs does to them.

A later run, in a fresh clone of commit 482c04a (documents only changed
since ef18288) with an empty HOME (2026-12-26, 04:34 to 05:32; beside it
only a `signoff lock` and a `duplicates` run in its first minutes), printed
the worst figures of the results table below: exit 0, 3504 s, 408.8 CPU-min, rows 2961 s, faults 4 of 4 in 440 s,
the same two decks stopped and ran again. The same work took 1.65 times the
CPU time, and clock (16.4 of 30 min), fall (8.6 of 15) and model (10.3 of
15) went over half their time-outs (signoff/pending, bench-time).

Two decks of the run stopped in ngspice and ran again (their folders keep
NAME.gear.log and NAME.trap.log): the clock deck at fast, 0 C, 1.08 V stopped
under gear and trapezoidal integration and ran with gear and a 1 ns maximum
step; the falling-input deck on slow sample 8 stopped under gear and ran with
trapezoidal integration (doc/failures/79; signoff/pending, ngspice-stops).

Each bench's longest run in that CI run, against its time-out (CI prints the
table; rows' runs and the faults' reruns; run-minutes are each run's own wall
time summed, read from the run's folders):

| bench | runs | longest run | its wall time, min | time-out, min | share | run-minutes |
|---|---|---|---|---|---|---|
| clock | 45 | spec/clock/fast (search, untrimmed and clock decks side by side) | 10.4 | 30 | 35 % | 110 |
| load | 14 | spec/load/fast | 3.4 | 15 | 23 % | 30 |
| noload | 11 | spec/noload/tt | 2.8 | 15 | 19 % | 16 |
| startup | 3 | spec/startup/fast | 4.4 | 15 | 29 % | 12 |
| startup_slow | 3 | spec/startup_slow/fast | 5.7 | 25 | 23 % | 16 |
| fall | 13 | spec/fall/slow_sample_8 (run again after a stop) | 5.4 | 15 | 36 % | 53 |
| model | 2 | spec/model/tt | 6.5 | 15 | 43 % | 11 |

The rows' runs add up to 237 run-minutes and the faults' to 12: on 8 cores
the rows alone need 30 minutes, the specification's aim for the whole of CI
(signoff/pending, ci-time). The clock bench fell from 133 run-minutes (CI on
cadbb37) to 110: its crossings on a corner's own supply and temperature no
longer repeat the search, and a corner's own run runs its decks side by side
(35 % of its time-out, 42 % before). The benches' decks are as long as the
duty loop's settling (the clock settles at 37-44 us) and the falling input's
record need.

Signoff marks every row "met on the schematic" (section Commands); the
load, noload, startup, startup_slow, fall and model rows ran the
**extracted** power core with the schematic clock path, the clock rows the
schematic clock path alone. Worst value over the corners tt (1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, MIM and resistors at their slow corners) and fast
(ff, 1.32 V, 70 C); rows with `at` run at that supply or temperature at
each corner, rows with samples on ten fixed-seed mismatch samples a corner.

| row | limit | worst | where (range over its runs) | status |
|---|---|---|---|---|
| vout_low_input | >= 0.45 V | 0.5054 V | slow, 1.08 V (0.5054-0.5145) | met |
| efficiency | >= 60 % | 80.22 % | fast, 1.2 V (80.22-83.66) | met |
| efficiency_stretch (stretch) | >= 75 % | 80.22 % | fast, 1.2 V | met |
| ripple | <= 30 mV | 17.44 mV | tt (15.63-17.44) | met |
| clock_freq | 0.8-1.2 MHz | 0.8830 MHz | tt (0.8830-1.0375) | met |
| clock_untrimmed (stretch) | 0.8-1.2 MHz | 1.1986 MHz | fast (0.8088-1.1986) | met |
| startup (t90) | <= 100 us | 28.46 us | slow (19.07-28.46) | met |
| noload_current | <= 0.4 uA | 0.3626 uA | tt | met |
| model_vout | <= 15 mV | 0.55 mV | tt | met |
| function_typ | >= 0.93 | 0.9494 | tt | met |
| function_corners | >= 0.88 | 0.9359 | slow (0.9359-0.9620) | met |
| clock_mismatch (10 samples) | 0.8-1.2 MHz | 0.8139 MHz | tt sample 3 (0.8139-0.9997) | met |
| nonoverlap_mismatch (10 samples) | >= 10 ns | 38.4 ns | tt sample 2 | met |
| startup_cb_min (project) | >= -0.3 V | -0.1547 V | fast | met |
| startup_ct_over_vin (project) | <= 0.3 V | 0.0062 V | slow | met |
| clock_crossings (project) | 0.8-1.2 MHz | 0.8218 MHz | slow, 1.32 V, 0 C (0.8218-1.0375) | met |
| phase_balance (project) | <= 10 % | 3.56 % | fast (1.34-3.56) | met |
| clock_samples (project, slow and fast) | 0.8-1.2 MHz | 1.1766 MHz | fast sample 6 (0.8190-1.1766) | met |
| phase_balance_samples (project, 30 samples) | <= 10 % | 4.88 % | slow sample 6 (0.19-4.88) | met |
| noload_samples (project, tt) | <= 0.4 uA | 0.3971 uA | tt sample 9 (0.3441-0.3971) | met |
| startup_overlap (project, keepers counted) | <= 1 ns | 0 ns | every corner | met |
| startup_slow_t90 (project) | <= 100 us | -7.31 us | slow (-7.83 to -7.31) | met |
| startup_slow_overlap, _cb_min, _ct_over_vin (project) | 1 ns, -0.3 V, 0.3 V | 0 ns, -0.0782 V, 0.0064 V | slow | met |
| fall_overlap (project, keepers counted; on the slow samples as the shortest gap, >= -1 ns) | <= 1 ns | 0 ns; gap 4.76 ns | every corner and sample | met |
| fall_cb_min (project, and samples) | >= -0.3 V | -0.2060 V | fast | met |
| fall_ct_over_vin (project) | <= 0.3 V | 0.1305 V | slow (0.0396-0.1305) | met (0.308 before the keepers) |
| fall_ct_over_vin_samples (project) | <= 0.3 V | 0.1375 V | slow sample 1 (0.1223-0.1375) | met (0.317 before the keepers) |
| fall_recovery (project, and samples) | <= 100 us | 6.38 us | fast | met |
| interleave (project) | 0.8-1.25 | 1.0152 | fast (0.9988-1.0152) | met |
| trim_order (project) | -5 to +5 % | -0.48 % | tt | met |
| model_offfit (project) | <= 15 mV | 1.80 mV | tt, 1.08 V, 1 and 15 uA | met |
| model_ripple (project) | 0.8-1.2 | 1.008 | tt | met |
| core_ratio (signoff/ransc_power.toml) | >= 0.88 | 0.9396 | slow (0.9396-0.9618) | met |

### Runs

The datasheet (doc/datasheet.rst) names a run for every figure. Besides CI,
all on the cells of CI's commit (the duty loop, the input's decoupling, the
lockout's Is/2 sink and the top plates' keepers): `make trim` on the cells
and decks of ff95382 (the table, codes for tt, ss, ff and the cross corners
sf and fs; its clock path is unchanged since); `make sweeps` on d1b82ac;
`make ibias-range` and `make trim-pins` on 688267f; `make loadline`, `make
loadstep`, `make crossings`, `make ramps` and `make budget` on c37bbe9;
`make ibias-open` at the three corners on 39a12a5; `make records` on
4608639; `make plots` on 91c321b (each plot's footnote names its run) and
`make standalone` on e8ace87. Each generated file names its commit in its first
line. Failed runs stay in the records as rows that say so: the fs point at
1.08 V, 0 C of `make sweeps`, which ngspice stopped under all three of the
benches' integration settings (signoff/pending, ngspice-stops).

## Commands

On a machine with the kit (`PDK_ROOT` naming the folder that holds
`ihp-sg13g2`), ngspice, KLayout, Magic, Netgen and `signoff` installed (the
project's CI image has them), install what CI installs, then run the tests and
the sign-off:

    apt-get install -y make patch iverilog      # Make, patch (the planted faults), Icarus Verilog (the model's testbench)
    python3 -m pip install -r requirements.txt  # klayout, matplotlib, numpy, pytest
    make test     # the project's tests, the model's Icarus testbench (make model-test) first
    make signoff  # the result: both configurations, every row at every corner

The result is the last line that `make signoff` prints, the verdict of
`signoff run signoff/ransc.toml` (and before it that of
signoff/ransc_power.toml): only `SIGNOFF PASS` is signed off, and `SIGNOFF
OPEN` means that everything that failed is on the pending list,
signoff/pending. `bash .ci/run` does all of the above and prints that list.
`make` alone draws the core and runs the whole converter's load bench at tt,
a quick look, not a sign-off.

Signoff marks every row of the converter "met on the schematic", because the
bias, ring, lockout, non-overlap generator and drivers have no layout; the
rows that run the load, no-load, start-up and model benches nonetheless
simulate the **extracted** power core beside that schematic clock path (the
netlist handed to each run opens with "ransc_power, extracted by Magic"). The
clock rows run the schematic clock path alone.

Also `make layout` (the power core into build/gds/ransc_power.gds),
`make layout-png` (doc/layout.png), `make trim` (benches/trim_codes.csv, one
code per process corner), `make sweeps` (the clock over supply and temperature
at each process's code), `make budget` (the no-load current block by block),
`make crossings` (doc/crossings.csv), `make records` (the model over load and
supply beside transistor points: doc/model_load.csv, doc/model_clock.csv),
`make plots` (the datasheet's curves: doc/load.png, doc/clock.png,
doc/startup.png), `make loadline` (output against load at every corner and
against the load capacitance: doc/load_corners.csv), `make loadstep` (a step
of 1 to 10 uA: doc/load_step.csv), `make ibias-range` (the clock against the
IBIAS current: doc/ibias_range.csv), `make trim-pins` (the trim pins'
thresholds: doc/trim_pins.csv), `make ibias-open CORNER=tt|slow|fast` (the
converter with its bias pin open, from a 100 us ramp), `make ramps` (1 ms and
1 us input ramps and a dip to 0.5 V at three corners: doc/ramps.csv) and
`make standalone` (one instance in plain ngspice, benches/standalone.sp).

The project needs `signoff` (version 1.6c), the sign-off command of this
machine, which runs the benches at the specification's corners and judges each
figure against the locked limits. Its last line is its verdict: only
`SIGNOFF PASS` is signed off.

## Layout of the repository

    cells/      one block a file: ransc_bias, ransc_ring, ransc_duty, ransc_uvlo, ransc_hold, ransc_nov, ransc_drv, ransc_power;
                ransc (top)
    benches/    plain ngspice decks (load, noload, startup, startup_slow, fall, clock, ring, core, budget, ibias_open, loadstep,
                trim_pin, standalone) and the trim table
    ransc/      product Python: measure.py (figures from waveforms), bench.py (the whole-converter benches and
                runs outside signoff), trim.py (the trim procedure and the clock bench), runtimes.py (each
                bench's longest run against its time-out, which CI prints), model.py (the model
                bench and its fit), records.py, plots.py, budget.py, crossings.py, ramps.py, characterise.py
    model/      ransc.sv (the real-number model), tb_ransc.sv (its self-checking testbench), probe.sv (one
                settled run, for the model bench and the records)
    layout/     ransc_power.py (the klayout.db script of the core), rules.py (LU.b and wide-metal spaces), png.py
    signoff/    ransc.toml and ransc_power.toml (the configurations), copies of the locked limits, pending
    tests/      tests; cases/ (self-made waveforms and drawn cases, generators committed); faults/ (planted bugs)
    doc/        datasheet.rst and its PNG plots, design_review.rst, power.rst, clock.rst, layout.rst;
                clock_sweep.csv, crossings.csv, model_load.csv, model_clock.csv, load_corners.csv, load_step.csv,
                ibias_range.csv, trim_pins.csv, ramps.csv (generated, each naming its generator and commit); failures/ (design-failure notes)
