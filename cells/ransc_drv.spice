* ransc_drv: switch-gate driver of one phase, two plain inverter stages from the
* non-overlap output (a C-element edge of ~3 ns) to the power switches' gates.
* One instance per phase.
*   IN    phase from ransc_nov, 0..VIN, high in the phase
*   OUT   0..VIN,    high in the phase: S2 (NMOS) of the series branch, S4 of the other
*   OUTB  VIN..0,    low in the phase:  S1 (PMOS) of the series branch
*   OUTH  VOUT..VIN, high in the phase: S3 (NMOS) of the parallel branch. Its last
*         stage sits between VIN and VOUT, so the charge it takes from VIN for the gate
*         is handed to the output when the gate falls (design review R6; second review
*         of the plan, case 1)
* Loads (ransc_power): OUT 3u/0.5 + 1.5u/0.13 NMOS ~ 10 fF, OUTB 3u/0.13 PMOS ~ 4 fF,
* OUTH 3u/0.5 NMOS ~ 8 fF, each with ~5 fF of wire. Edges at the gates < 1 ns (OUTH fall
* ~2.3 ns: VIN - VOUT of gate drive).
* Only two stages: OUTB is the complement already, so it is taken straight from IN and
* itself drives the stage making OUT and OUTH. No internal node costs charge, and every
* stage after the first sees a sub-ns edge. OUTB leads OUT/OUTH by one stage (~0.4 ns), far
* below the 20-60 ns dead time. Edges of 5 ns would do, so every device is near minimum:
* the gate charge of the switches (~37 nA per driver) is the floor, crowbar is a few nA.
.subckt ransc_drv VIN VSS VOUT IN OUT OUTB OUTH
XM1N OUTB IN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; stage 1 -> OUTB (~11 fF with stage 2) in < 1 ns; min W keeps the IN crowbar and IN load small
XM1P OUTB IN   VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ; twice W for the PMOS's lower mobility
XM2N OUT  OUTB VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; stage 2 -> OUT, ~15 fF: 0.3 ns fall; min W, the edge is fast
XM2P OUT  OUTB VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ; 0.5 ns rise
XM3N OUTH OUTB VOUT VSS sg13_lv_nmos w=0.6u  l=0.13u ; stage 2 -> OUTH; only VIN - VOUT of drive, so 4x W: ~2.3 ns fall (10-90 %)
XM3P OUTH OUTB VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ; ~0.5 ns rise
CWO  OUT  VSS 5f    ; estimate: wire to the switches
CWOB OUTB VSS 5f    ; estimate: wire to the switches
CWOH OUTH VSS 5f    ; estimate: wire to the switches
.ends ransc_drv
