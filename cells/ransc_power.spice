* ransc_power: the drawn power core of RANSC, two interleaved 2:1 series-parallel
* branches in anti-phase (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC
* Voltage Converter for Subthreshold MOS LSIs", sections 3.1, 3.3 and 3.4).
* Branch A is series in phase 1 and parallel in phase 2; branch B the reverse, so the
* input feeds the output in both phases.
*
* Gate nets, one set per phase k (1, 2), from ransc_drv:
*   Gk   0..VIN, high in phase k    S2 (NMOS) of the branch series in k, S4 of the other
*   GkB  VIN..0, low in phase k     S1 (PMOS) of the branch series in k
*   GkH  VOUT..VIN, high in phase k S3 (NMOS) of the branch parallel in k; its terminals
*                                   never fall below VOUT, so VOUT turns it off and its
*                                   gate charge returns to the output (design review R6)
* S2 is an NMOS on full swing, not a PMOS on 0..VOUT: at ss, 0 C, 1.08 V a PMOS with
* 0.475 V of gate drive has about 16x the on-resistance of the NMOS per um (on-resistance
* bench, doc/power.rst), which no width within the gate-charge budget recovers (R7).
*
* Sizing (on-resistance bench, tt 1.2 V / ss 0 C 1.08 V, per 10 um of width):
*   S4 NMOS 0.13 um, Vgs = VIN: 0.60k / 0.71k   S1 PMOS 0.13 um, Vsg = VIN: 2.0k / 2.7k
*   mid-rail NMOS 0.13 um: 4.2k / 10.1k         mid-rail NMOS 0.5 um: 4.5k / 5.8k
* The mid-rail switches take L = 0.5 um: the kit's reverse short-channel effect lowers
* their threshold, so they hold at slow where 0.13 um ones fall into subthreshold.
* The series loop (S1 + S2 = 22k at tt) against Cfly in series with the output (17 pF)
* has a time constant of 370 ns against the 460 ns phase: the output resistance is mostly the
* slow-switching 1/(8 Cfly f) with a modest fast-switching part, so the switches stay small and their gate charge with
* them (stiff-drive sizing runs: 4/4/5/2 um gave 0.960 of VIN/2 at tt and 0.949 at ss,
* 0 C, 1.08 V, cap bcs; 3/3/3/1.5 um gave 0.958 and 0.945).
.subckt ransc_power VIN VSS VOUT G1 G1B G1H G2 G2B G2H
* ---- branch A: series in phase 1 (S1, S2), parallel in phase 2 (S3, S4)
XS1A  CTA G1B VIN  VIN sg13_lv_pmos w=3u l=0.13u    ; S1: VIN-CT, full Vsg: 7k at tt, 9k at slow
XS2A  CBA G1  VOUT VSS sg13_lv_nmos w=3u l=0.5u     ; S2: CB-VOUT, Vgs ~ VIN/2: 15k at tt, 19k at slow; long L for a lower Vt (R7)
XS3A  CTA G2H VOUT VSS sg13_lv_nmos w=3u l=0.5u     ; S3: CT-VOUT, Vgs ~ VIN/2, gate VOUT..VIN (R6); 15k at tt, 19k at slow
XS4A  CBA G2  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u  ; S4: CB-VSS, full Vgs, 4k: out-pulls S3 (15k) at start-up (R8)
XCFA1 CTA CBA cap_cmim w=60u l=60u                  ; Cfly A, 4 x 5.41 pF = 21.6 pF: R_SSL = 1/(8 Cfly f) ~ 5.8k
XCFA2 CTA CBA cap_cmim w=60u l=60u
XCFA3 CTA CBA cap_cmim w=60u l=60u
XCFA4 CTA CBA cap_cmim w=60u l=60u
CPBA  CBA VSS 128f   ; estimate: MIM bottom plate (Metal5) on CB, 7.1 aF/um2 x 14400 um2 + 27.5 aF/um x 960 um
CWTA  CTA VSS 20f    ; estimate: wire, switches to Cfly top plate
CWBA  CBA VSS 20f    ; estimate: wire, switches to Cfly bottom plate
* ---- branch B: series in phase 2, parallel in phase 1
XS1B  CTB G2B VIN  VIN sg13_lv_pmos w=3u l=0.13u    ; S1 as in A
XS2B  CBB G2  VOUT VSS sg13_lv_nmos w=3u l=0.5u     ; S2 as in A
XS3B  CTB G1H VOUT VSS sg13_lv_nmos w=3u l=0.5u     ; S3 as in A
XS4B  CBB G1  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u  ; S4 as in A
XCFB1 CTB CBB cap_cmim w=60u l=60u                  ; Cfly B, as A
XCFB2 CTB CBB cap_cmim w=60u l=60u
XCFB3 CTB CBB cap_cmim w=60u l=60u
XCFB4 CTB CBB cap_cmim w=60u l=60u
CPBB  CBB VSS 128f   ; estimate: MIM bottom plate on CB, as A
CWTB  CTB VSS 20f    ; estimate: wire
CWBB  CBB VSS 20f    ; estimate: wire
* ---- reservoir: bottom plate on VSS, so its plate parasitic costs nothing
XCR1 VOUT VSS cap_cmim w=75u l=75u   ; Cres 9 x 8.45 pF = 76 pF: in each phase VOUT holds Cres + 2 Cfly + Cload
*                                      = 130 pF, drained by I T / (2 x 130 pF) = 19 mV before the next edge
XCR2 VOUT VSS cap_cmim w=75u l=75u
XCR3 VOUT VSS cap_cmim w=75u l=75u
XCR4 VOUT VSS cap_cmim w=75u l=75u
XCR5 VOUT VSS cap_cmim w=75u l=75u
XCR6 VOUT VSS cap_cmim w=75u l=75u
XCR7 VOUT VSS cap_cmim w=75u l=75u
XCR8 VOUT VSS cap_cmim w=75u l=75u
XCR9 VOUT VSS cap_cmim w=75u l=75u
CWO  VOUT VSS 50f    ; estimate: wire, output strap
.ends ransc_power
