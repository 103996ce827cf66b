* ransc_drv: switch-gate driver of one phase, plain inverter buffers from the
* current-starved non-overlap output (slow edges) to the power switches' gates
* (edges of a few ns). One instance per phase.
*   IN    phase from ransc_nov, 0..VIN, high in the phase
*   OUT   0..VIN,    high in the phase: S2 (NMOS) of the series branch, S4 of the other
*   OUTB  VIN..0,    low in the phase:  S1 (PMOS) of the series branch
*   OUTH  VOUT..VIN, high in the phase: S3 (NMOS) of the parallel branch. Its last
*         stage sits between VIN and VOUT, so the charge it takes from VIN for the gate
*         is handed to the output when the gate falls (design review R6; second review
*         of the plan, case 1)
* Loads (ransc_power): OUT 4u/0.5 + 2u/0.13 NMOS ~ 14 fF, OUTB 4u/0.13 PMOS ~ 5 fF,
* OUTH 4u/0.5 NMOS ~ 10 fF, each with ~5 fF of wire. Edges at the gates are < 1.5 ns.
* OUTB leads OUT by one stage (< 1 ns), far below the 20-60 ns dead time.
* Crowbar: stage 1 sees the slow edge, so it is weak and long (2 um); every later
* stage sees a fast edge and is near minimum size, since the gate loads are small.
.subckt ransc_drv VIN VSS VOUT IN OUT OUTB OUTH
XM1N A    IN VSS  VSS sg13_lv_nmos w=0.15u l=2u    ; stage 1: long L caps the crowbar of the slow input edge
XM1P A    IN VIN  VIN sg13_lv_pmos w=0.3u  l=2u    ; twice W for the PMOS's lower mobility
XM2N B    A  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; stage 2: minimum, loads stage 1 with < 1 fF
XM2P B    A  VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u
XM3N OUTB B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; stage 3: OUTB, ~10 fF in < 0.5 ns
XM3P OUTB B  VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u
XM4N C    B  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; stage 4: complement for the true outputs
XM4P C    B  VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u
XM5N OUT  C  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ; stage 5: OUT, ~19 fF in < 0.5 ns
XM5P OUT  C  VIN  VIN sg13_lv_pmos w=0.6u  l=0.13u
XM6N OUTH C  VOUT VSS sg13_lv_nmos w=0.6u  l=0.13u ; stage 6: OUTH; only VIN - VOUT of drive, so twice W: ~1 ns fall
XM6P OUTH C  VIN  VIN sg13_lv_pmos w=0.6u  l=0.13u
CWA  A    VSS 1f    ; estimate: wire
CWB  B    VSS 2f    ; estimate: wire
CWC  C    VSS 2f    ; estimate: wire
CWO  OUT  VSS 5f    ; estimate: wire to the switches
CWOB OUTB VSS 5f    ; estimate: wire to the switches
CWOH OUTH VSS 5f    ; estimate: wire to the switches
.ends ransc_drv
