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

@@RESULTS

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

    cells/      one block a file: ransc_bias, ransc_ring, ransc_uvlo, ransc_nov, ransc_drv, ransc_power; ransc (top)
    benches/    plain ngspice decks (load, noload, startup, startup_slow, clock, ring, core, budget, ibias_open, loadstep,
                trim_pin, standalone) and the trim table
    ransc/      product Python: measure.py (figures from waveforms), bench.py (the whole-converter benches and
                runs outside signoff), trim.py (the trim procedure and the clock bench), model.py (the model
                bench and its fit), records.py, plots.py, budget.py, crossings.py, ramps.py, characterise.py
    model/      ransc.sv (the real-number model), tb_ransc.sv (its self-checking testbench), probe.sv (one
                settled run, for the model bench and the records)
    layout/     ransc_power.py (the klayout.db script of the core), rules.py (LU.b and wide-metal spaces), png.py
    signoff/    ransc.toml and ransc_power.toml (the configurations), copies of the locked limits, pending
    tests/      tests; cases/ (self-made waveforms and drawn cases, generators committed); faults/ (planted bugs)
    doc/        datasheet.rst and its PNG plots, design_review.rst, power.rst, clock.rst, layout.rst;
                clock_sweep.csv, crossings.csv, model_load.csv, model_clock.csv, load_corners.csv, load_step.csv,
                ibias_range.csv, trim_pins.csv, ramps.csv (generated, each naming its generator and commit); failures/ (design-failure notes)
