# RANSC: 2:1 interleaved switched-capacitor step-down converter, IHP SG13G2

RANSC turns a 1.08-1.32 V rail into a near-half supply (about 0.57 V at 1.2 V
and 5 uA) for the subthreshold logic domain of a low-power microcontroller. Two
series-parallel 2:1 branches run in anti-phase, so the input feeds the output in
both clock phases (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC
Voltage Converter for Subthreshold MOS LSIs", sections 3.1-3.4). The clock is a
seven-stage current-starved ring with a current-starved NAND non-overlap
generator, both biased by a mirror of a 50 nA bench current with a 3-bit trim on
pins; plain inverter buffers drive the switch gates. Every block is hand-written
SPICE in sg13_lv devices and cap_cmim; the power core is drawn by a klayout.db
script (layout/ransc_power.py) and judged on its extracted netlist; a
real-number SystemVerilog model (model/ransc.sv) is fitted to block simulations.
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
                          +----->+------------+    +-------------+       +-----+------+
                          |  (VN,VP also bias ransc_nov)   G1 G1B G1H G2 G2B G2H |
                          |                                                     v
 VIN --------------------------------------------------------> +----------------------+
                                                                | ransc_power          |--> VOUT
 VSS --------------------------------------------------------> | branch A: ser P1,par P2
                                                                | branch B: ser P2,par P1
                                                                +----------------------+
```

Top cell `ransc VIN VSS VOUT IBIAS TRIM2 TRIM1 TRIM0` (cells/ransc.spice). Each
phase has three gate nets: G (0..VIN) for the series branch's S2 and the other
branch's S4, GB (VIN..0) for the series branch's S1, GH (VOUT..VIN) for the
parallel branch's S3.

## Results

Figures below come from one run of CI's script, `bash .ci/run`, in a fresh clone
of commit 5704465 with an empty HOME (this machine, 8 cores, 2026-12-24): exit 0,
wall time 1070 s, CPU time 104.7 minutes (user and system time of everything it
started; the run before it, on 23a07bf without the trim_order row, took 1164 s and
119.2 minutes with the same figures; the last, on 753ee62 after a refactor of the
project's Python with no change to cells or decks, took 1159 s and 115.6 minutes
and gave every figure identical, both configurations SIGNOFF PASS). `make test`: the model's Icarus testbench
passed and 160 tests passed. `signoff run signoff/ransc_power.toml`: SIGNOFF PASS
(DRC, LVS, extraction, core_ratio, the layout fault ring_without_implant caught).
`signoff run signoff/ransc.toml`: **SIGNOFF PASS**, spec 18 of 18 rows passed in
734 s, faults 4 of 4 caught in 300 s (branch A's S4 on the series phase by
function_typ, 0.336; both branches on one phase by interleave, 6.1-10.8; the top
cell's S1 gate pins swapped by model_vout, 102 mV; the top cell's trim pins
reversed by trim_order, -15.2%). Only SIGNOFF PASS is signed off. What stays open
(plan targets of the architecture, a missed stretch row, the 3:2 mode as later
work) is in signoff/pending, which CI prints.

In that run the load, noload, startup and model benches simulate the
**extracted** power core (drawn by layout/ransc_power.py; the netlist handed to
each run opens with "ransc_power, extracted by Magic") with the **schematic**
bias, ring, non-overlap generator and drivers; signoff's own table marks every
row "met on the schematic" because those four blocks have no layout. The clock
rows run the schematic clock path alone. model_vout compares the **model**
(model/ransc.sv, fitted from block runs at tt) with the transistors. Worst value
over the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, MIM 0.9x) and fast
(ff, 1.32 V, 70 C, MIM 1.1x); rows with `at` run at that supply or temperature
at each corner.

| row | limit | worst | where (range over corners) | source | status |
|---|---|---|---|---|---|
| vout_low_input (extracted row) | >= 0.45 V | 0.5086 V | slow, 1.08 V (0.5086-0.5157) | extracted core | met |
| efficiency (extracted row) | >= 60 % | 79.06 % | fast, 1.2 V (79.06-83.63) | extracted core | met |
| efficiency_stretch (extracted, stretch) | >= 75 % | 79.06 % | fast, 1.2 V | extracted core | met (stretch) |
| ripple | <= 30 mV | 14.64 mV | tt (13.47-14.64) | extracted core | met |
| clock_freq (after trim) | 0.8-1.2 MHz | 1.156 MHz | fast (1.009-1.156) | schematic | met |
| clock_untrimmed (reported, stretch) | 0.8-1.2 MHz | 1.337 MHz | fast (0.926-1.337) | schematic | missed at fast; gates nothing |
| startup (t90) | <= 100 us | 14.81 us | slow (7.07-14.81) | extracted core | met |
| noload_current | <= 0.4 uA | 0.3975 uA | tt | extracted core | met, 2.5 nA to spare |
| model_vout | <= 15 mV | 0.29 mV | tt (model 0.5722 V, transistors 0.5725 V at 5.26 uA) | model against extracted core | met |
| function_typ | >= 0.93 | 0.9542 | tt | extracted core | met |
| function_corners | >= 0.88 | 0.9419 | slow (0.9419-0.9638) | extracted core | met |
| clock_mismatch (10 samples) | 0.8-1.2 MHz | 1.139 MHz | tt, sample 10 (0.905-1.139) | schematic | met |
| nonoverlap_mismatch (10 samples) | >= 10 ns | 42.26 ns | tt, sample 2 (42.26-50.32) | schematic | met |
| startup_cb_min (project, R8) | >= -0.3 V | -0.1987 V | fast (-0.1987 to -0.1408) | extracted core | met |
| startup_ct_over_vin (project, R8) | <= 0.3 V | 0.0070 V | slow (0.0019-0.0070) | extracted core | met |
| clock_crossings (project, R14) | 0.8-1.2 MHz | 1.156 MHz | fast, 1.32 V, 70 C (0.937-1.156) | schematic | met |
| phase_balance (project, R16) | <= 10 % | 7.43 % | slow (2.56-7.43) | schematic | met |
| startup_overlap (project, R15) | <= 1 ns | 0 ns | every corner | extracted core | met (first cut: 1468 ns at tt) |
| interleave (project, R17) | 0.8-1.25 | 0.9958 | slow (0.9958-1.0098) | extracted core | met |
| trim_order (project: the top cell's trim order) | -5 to +5 % | +0.41 % | tt | extracted core | met |
| core_ratio (signoff/ransc_power.toml) | >= 0.88 | 0.9396 | slow (0.9396-0.9618) | extracted core | met |

Other figures of the same CI run: the load sink (the bench's NMOS mirror, set to
5 uA) measures 5.10 uA at slow, 1.08 V and 5.19-5.33 uA at 1.2 V; dead time at the
switch gates 28.5 ns (slow) to 78.3 ns (fast) on the load bench, against 28.8 and
78.2 ns on the clock bench; the model bench's fit at tt: Cfly 21.66 pF, Cres
76.21 pF, bottom plate 170.9 fF (156.2 fF drawn), R_FSL 967 Ohm, f 1.0088 MHz at
code 4, dead time 46.5 ns, quiescent 265.6 nA (doc/datasheet.rst, Model).
Elsewhere, each from the run named: trim codes tt 4, ss 6, ff 1
(benches/trim_codes.csv, `make trim`); the drawn core: 385.8 x 303.9 um
(0.117 mm2), 650 fF of extracted wiring (doc/layout.rst, commit 94030f8); the
project's own rule script (layout/rules.py) finds the worst N+ to substrate tie at
3.6 um (LU.b 20 um) and the narrowest space beside wide Metal1 at 0.300 um
(0.22 um); the crossings of the specification (make crossings, doc/crossings.csv,
commit 978a6bb) meet every row; the model over 1-20 uA and the clock over supply
beside transistor points (make records on commit 5af8604, doc/model_load.csv and
doc/model_clock.csv). Open parts and plan targets not met are listed in
signoff/pending.

## Commands

On a machine with the kit (`PDK_ROOT` naming the folder that holds
`ihp-sg13g2`), ngspice, KLayout, Magic, Netgen and `signoff` installed (the
project's CI image has them), each of these does its own set-up (`pip install`
of requirements.txt):

    make          # draws the core, then the whole converter's load bench at tt (its run took 144 s in CI, beside seven others)
    make test     # the project's tests, the model's Icarus testbench (make model-test) first

Also `make layout` (the power core into build/gds/ransc_power.gds),
`make layout-png` (doc/layout.png), `make trim` (benches/trim_codes.csv, one
code per process corner), `make sweeps` (the clock over supply and temperature
at each process's code), `make budget` (the no-load current block by block),
`make crossings` (doc/crossings.csv), `make records` (the model over load and
supply beside transistor points: doc/model_load.csv, doc/model_clock.csv),
`make plots` (the datasheet's curves: doc/load.png, doc/clock.png,
doc/startup.png), `make ibias-open CORNER=tt|slow|fast` (the converter with its bias pin open, from a
100 us ramp), `make ramps` (1 ms and 1 us input ramps and a dip to 0.5 V at three corners: doc/ramps.csv) and
`make signoff` (both configurations, every row at every corner). Icarus
Verilog (iverilog, vvp) runs the model.

The project needs `signoff` (version 1.6c), the sign-off command of this
machine, which runs the benches at the specification's corners and judges each
figure against the locked limits. Its last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list, signoff/pending.

## Layout of the repository

    cells/      one block a file: ransc_bias, ransc_ring, ransc_uvlo, ransc_nov, ransc_drv, ransc_power; ransc (top)
    benches/    plain ngspice decks (load, noload, startup, startup_slow, clock, ring, core, budget, ibias_open) and the trim table
    ransc/      product Python: measure.py (figures from waveforms), bench.py (the whole-converter benches and
                runs outside signoff), trim.py (the trim procedure and the clock bench), model.py (the model
                bench and its fit), records.py, plots.py, budget.py, crossings.py, ramps.py
    model/      ransc.sv (the real-number model), tb_ransc.sv (its self-checking testbench), probe.sv (one
                settled run, for the model bench and the records)
    layout/     ransc_power.py (the klayout.db script of the core), rules.py (LU.b and wide-metal spaces), png.py
    signoff/    ransc.toml and ransc_power.toml (the configurations), copies of the locked limits, pending
    tests/      tests; cases/ (self-made waveforms and drawn cases, generators committed); faults/ (planted bugs)
    doc/        datasheet.rst and its PNG plots, design_review.rst, power.rst, clock.rst, layout.rst;
                clock_sweep.csv, crossings.csv, model_load.csv, model_clock.csv (generated, each naming its
                generator and commit); failures/ (design-failure notes)
