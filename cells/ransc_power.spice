* ransc_power: the drawn power core of RANSC, two 2:1 series-parallel branches in anti-phase
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for Subthreshold
* MOS LSIs", sections 3.1, 3.3 and 3.4). The LVS schematic of layout/ransc_power.py: kit devices
* only; wire and MIM-plate loads come from the extracted netlist (signoff extract).
* Branch A is series in phase 1 and parallel in phase 2, branch B the reverse.
* GkH swings VOUT..VIN: S3's terminals never fall below VOUT, so its gate charge returns to the
* output. S2 stays an NMOS on full swing: a PMOS on 0..VOUT is 16x worse at
* ss, 0 C (doc/failures/03-s2-device.rst). Sizes: doc/power.rst.
.subckt ransc_power VIN VSS VOUT G1 G1B G1H G2 G2B G2H CTA CTB
* branch a
XS1A  CTA G1B VIN  VIN sg13_lv_pmos w=3u l=0.13u    ; S1: VIN-CT, full Vsg: 7k at tt, 9k at slow
XS2A  CBA G1  VOUT VSS sg13_lv_nmos w=2u l=0.5u     ; S2: CB-VOUT, Vgs ~ VIN/2; long L for a lower Vt; 2 um: gate charge (no-load row)
XS3A  CTA G2H VOUT VSS sg13_lv_nmos w=2u l=0.5u     ; S3: CT-VOUT, Vgs ~ VIN/2, gate VOUT..VIN; 2 um as S2
XS4A  CBA G2  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u  ; S4: CB-VSS, full Vgs: out-pulls S3 at start-up
XCFA1 CTA CBA cap_cmim w=60u l=60u                  ; Cfly A, 4 x 5.41 pF = 21.6 pF: R_SSL = 1/(8 Cfly f) ~ 5.8k
XCFA2 CTA CBA cap_cmim w=60u l=60u
XCFA3 CTA CBA cap_cmim w=60u l=60u
XCFA4 CTA CBA cap_cmim w=60u l=60u
* branch b
XS1B  CTB G2B VIN  VIN sg13_lv_pmos w=3u l=0.13u    ; S1 as in A
XS2B  CBB G2  VOUT VSS sg13_lv_nmos w=2u l=0.5u     ; S2 as in A
XS3B  CTB G1H VOUT VSS sg13_lv_nmos w=2u l=0.5u     ; S3 as in A
XS4B  CBB G1  VSS  VSS sg13_lv_nmos w=1.5u l=0.13u  ; S4 as in A
XCFB1 CTB CBB cap_cmim w=60u l=60u                  ; Cfly B, as A
XCFB2 CTB CBB cap_cmim w=60u l=60u
XCFB3 CTB CBB cap_cmim w=60u l=60u
XCFB4 CTB CBB cap_cmim w=60u l=60u
* reservoir, bottom plate on VSS so its plate parasitic costs nothing
XCR1 VOUT VSS cap_cmim w=75u l=75u   ; Cres 9 x 8.45 pF = 76 pF: VOUT holds Cres + 2 Cfly + Cload = 130 pF in each phase
XCR2 VOUT VSS cap_cmim w=75u l=75u
XCR3 VOUT VSS cap_cmim w=75u l=75u
XCR4 VOUT VSS cap_cmim w=75u l=75u
XCR5 VOUT VSS cap_cmim w=75u l=75u
XCR6 VOUT VSS cap_cmim w=75u l=75u
XCR7 VOUT VSS cap_cmim w=75u l=75u
XCR8 VOUT VSS cap_cmim w=75u l=75u
XCR9 VOUT VSS cap_cmim w=75u l=75u
.ends ransc_power
