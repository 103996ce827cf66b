# RANSC: 2:1 interleaved switched-capacitor step-down converter, IHP SG13G2

RANSC turns a 1.08-1.32 V rail into a near-half supply (about 0.57 V at 1.2 V
and 5 uA) for the subthreshold logic domain of a low-power microcontroller. Two
series-parallel 2:1 branches run in anti-phase, so the input feeds the output in
both clock phases (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC
Voltage Converter for Subthreshold MOS LSIs", sections 3.1-3.4). The clock is a
seven-stage current-starved ring with a current-starved NAND non-overlap
generator, both biased by a mirror of a 50 nA bench current with a 3-bit trim on
pins; plain inverter buffers drive the switch gates. Everything is hand-written
SPICE in sg13_lv devices and cap_cmim.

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

All figures below come from one sign-off run, `signoff run signoff/ransc.toml`
on commit 98e28f9 (this machine, 8 cores, 2026-12-24; spec 477 s, faults 137 s),
on the **schematic** of all five blocks with estimated wire and MIM-plate loads:
nothing is drawn or extracted yet, and no figure comes from the model. Worst
value over the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, MIM 0.9x) and
fast (ff, 1.32 V, 70 C, MIM 1.1x); rows with `at vdd=` are run at that supply at
each corner. Verdict of that run: SIGNOFF OPEN (only model_vout open). CI's
script, `bash .ci/run`, run in a fresh clone of commit 54509d2 with an empty
HOME, gave the same figures and verdict (spec 453 s, faults 114 s).

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| vout_low_input (extracted row) | >= 0.45 V | 0.5108 V | slow, 1.08 V | schematic | met on the schematic; extraction pending |
| efficiency (extracted row) | >= 60 % | 81.27 % | fast, 1.2 V | schematic | met on the schematic; extraction pending |
| efficiency_stretch (extracted, stretch) | >= 75 % | 81.27 % | fast, 1.2 V | schematic | met on the schematic (stretch, gates nothing) |
| ripple | <= 30 mV | 16.38 mV | slow | schematic | met |
| clock_freq (after trim) | 0.8-1.2 MHz | 1.102 MHz | slow (0.991 tt, 1.077 fast) | schematic | met |
| clock_untrimmed (reported, stretch) | 0.8-1.2 MHz | 1.325 MHz | slow (0.990 tt, 0.938 fast) | schematic | missed at slow: the spread before trim; gates nothing |
| startup (t90) | <= 100 us | 8.82 us | slow | schematic | met |
| noload_current | <= 0.4 uA | 0.3545 uA | tt | schematic | met |
| model_vout | <= 15 mV | - | tt | model | not built: the model is pending |
| function_typ | >= 0.93 | 0.9562 | tt | schematic | met |
| function_corners | >= 0.88 | 0.9460 | slow | schematic | met |
| clock_mismatch (10 samples) | 0.8-1.2 MHz | 0.919 MHz | tt, sample 7 (0.919-1.061) | schematic | met |
| nonoverlap_mismatch (10 samples) | >= 10 ns | 32.2 ns | tt, sample 2 (32.2-40.8) | schematic | met |
| startup_cb_min (project's row, R8) | >= -0.3 V | -0.197 V | slow | schematic | met |
| startup_ct_over_vin (project's row, R8) | <= 0.3 V | 0.0011 V | fast | schematic | met |

Other figures of the same run: output 0.5737 V at tt, 1.2 V (ratio 0.956);
efficiency 84.4 % at tt; trim codes tt 4, ss 1, ff 7 (benches/trim_codes.csv);
the planted fault (branch A's S4 on the series phase's net) was caught by
function_typ. Open parts of the specification (the model, the drawn and
extracted power core, the layout and model faults, the datasheet, the
crossings, the 3:2 mode) are listed in signoff/pending.

## Commands

On a fresh machine with the kit, ngspice and `signoff` installed (the project's
CI image has them), each of these does its own set-up (`pip install` of
requirements.txt):

    make          # the whole converter at the typical corner: prints its figures
    make test     # the project's tests

Also `make trim` (regenerates benches/trim_codes.csv, one trim code per process
corner), `make sweeps` (the clock over supply and temperature at each process's
code) `make budget` (the no-load current block by block) and `make signoff` (every row
at every corner; about 11 minutes on 8 cores in the run named above).

The project needs `signoff` (version 1.6c), the sign-off command of this
machine, which runs the benches at the specification's corners and judges each
figure against the locked limits. Its last line is its verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list, signoff/pending.

## Layout of the repository

    cells/      one block a file: ransc_bias, ransc_ring, ransc_nov, ransc_drv, ransc_power; ransc (top)
    benches/    plain ngspice decks (load, noload, startup, clock, ring) and the trim table
    ransc/      product Python: measure.py (figures from waveforms), bench.py (runs a deck at the
                process's trim code), trim.py (the trim procedure and the clock bench)
    signoff/    ransc.toml (the configuration), ransc.limits.toml (copy of the locked limits), pending
    tests/      tests; cases/ (self-made waveforms and their generator); faults/ (planted-bug patches)
    doc/        design_review.rst, power.rst, clock_sweep.csv (generated), failures/ (design-failure notes)
