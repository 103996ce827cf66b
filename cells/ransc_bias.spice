* ransc_bias: trimmed starving current Is = IBIAS (14 + code) / 104 for the clock path
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
* Subthreshold MOS LSIs", section 3.2). Derivation: doc/clock.rst, doc/failures/11-13.
.subckt ransc_bias VIN VSS IBIAS TRIM2 TRIM1 TRIM0 VN VP VPFIXED
* input mirror 8:1, IBIAS / 8 = 6.25 nA into vt
XMI1 IBIAS IBIAS ni1 VSS sg13_lv_nmos w=2.4u l=8u ng=16 ; diode, 8 units: dense enough for Vds 148 mV at ff 70 C
XMI2 ni1   IBIAS ni2 VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMI3 ni2   IBIAS ni3 VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMI4 ni3   IBIAS ni4 VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMI5 ni4   IBIAS ni5 VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMI6 ni5   IBIAS ni6 VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMI7 ni6   IBIAS ni7 VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMI8 ni7   IBIAS VSS VSS sg13_lv_nmos w=2.4u l=8u ng=16
XMO1 vt  IBIAS no1 VSS sg13_lv_nmos w=0.3u l=8u ng=2 ; one unit, 19 um2 for matching
XMO2 no1 IBIAS no2 VSS sg13_lv_nmos w=0.3u l=8u ng=2
XMO3 no2 IBIAS no3 VSS sg13_lv_nmos w=0.3u l=8u ng=2
XMO4 no3 IBIAS no4 VSS sg13_lv_nmos w=0.3u l=8u ng=2
XMO5 no4 IBIAS no5 VSS sg13_lv_nmos w=0.3u l=8u ng=2
XMO6 no5 IBIAS no6 VSS sg13_lv_nmos w=0.3u l=8u ng=2
XMO7 no6 IBIAS no7 VSS sg13_lv_nmos w=0.3u l=8u ng=2
XMO8 no7 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=8u ng=2
* trim mirror in pmos, unit w=0.15 l=4: Iu = 6.25 nA / 13
XMD vt  vt VIN VIN sg13_lv_pmos w=1.95u l=4u ng=13 ; diode, 13 units: Vsg >= 140 mV at every corner; 13 puts the codes about the trim target
XMB lb  vt VIN VIN sg13_lv_pmos w=2.1u l=4u ng=14 ; base leg a = 14: step 1/14 at code 0, range 1.41 with a code spare each end
XMSB lb VIN VN VSS sg13_lv_nmos w=0.3u l=0.13u    ; dummy switch, always on, as the trim switches
XM1 l1  vt VIN VIN sg13_lv_pmos w=0.15u l=4u       ; TRIM0 leg, 1 unit
XMS1 l1 TRIM0 VN VSS sg13_lv_nmos w=0.3u l=0.13u  ; switch into VN, near ground: full gate drive
XM2 l2  vt VIN VIN sg13_lv_pmos w=0.3u l=4u ng=2   ; TRIM1 leg, 2 units
XMS2 l2 TRIM1 VN VSS sg13_lv_nmos w=0.3u l=0.13u
XM4 l4  vt VIN VIN sg13_lv_pmos w=0.6u l=4u ng=4   ; TRIM2 leg, 4 units
XMS4 l4 TRIM2 VN VSS sg13_lv_nmos w=0.3u l=0.13u
* vn diode, 2 x w=0.3 l=12x4: W/L of a w=0.3 l=6x4 stack at 4 times its area, for matching
XMND1 VN VN nd1 VSS sg13_lv_nmos w=0.6u l=4u ng=2 ; dense enough for Vgs >= 130 mV at ff 70 C
XMND2 nd1 VN nd2 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND3 nd2 VN nd3 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND4 nd3 VN nd4 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND5 nd4 VN nd5 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND6 nd5 VN nd6 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND7 nd6 VN nd7 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND8 nd7 VN nd8 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND9 nd8 VN nd9 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND10 nd9 VN nd10 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND11 nd10 VN nd11 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMND12 nd11 VN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=2
* copy of Is into the vp diode, same stack: the largest term of the clock's mismatch
XMNM1 VP VN nm1 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM2 nm1 VN nm2 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM3 nm2 VN nm3 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM4 nm3 VN nm4 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM5 nm4 VN nm5 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM6 nm5 VN nm6 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM7 nm6 VN nm7 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM8 nm7 VN nm8 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM9 nm8 VN nm9 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM10 nm9 VN nm10 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM11 nm10 VN nm11 VSS sg13_lv_nmos w=0.6u l=4u ng=2
XMNM12 nm11 VN VSS VSS sg13_lv_nmos w=0.6u l=4u ng=2
* vp diode, 3 x 2 units of w=0.3 l=4: one unit in the ring carries 2/3 Is
XMPD1 pd1 VP VIN VIN sg13_lv_pmos w=0.9u l=4u ng=3
XMPD2 VP  VP pd1 VIN sg13_lv_pmos w=0.9u l=4u ng=3
* untrimmed vp for the non-overlap generator, from the input mirror: its dead time must not follow the code
XMG1 VPFIXED IBIAS ng1 VSS sg13_lv_nmos w=0.15u l=8u ; half the 8:1 output: 3.1 nA, enough to settle the generator's gates
XMG2 ng1 IBIAS ng2 VSS sg13_lv_nmos w=0.15u l=8u
XMG3 ng2 IBIAS ng3 VSS sg13_lv_nmos w=0.15u l=8u
XMG4 ng3 IBIAS ng4 VSS sg13_lv_nmos w=0.15u l=8u
XMG5 ng4 IBIAS ng5 VSS sg13_lv_nmos w=0.15u l=8u
XMG6 ng5 IBIAS ng6 VSS sg13_lv_nmos w=0.15u l=8u
XMG7 ng6 IBIAS ng7 VSS sg13_lv_nmos w=0.15u l=8u
XMG8 ng7 IBIAS VSS VSS sg13_lv_nmos w=0.15u l=8u
XMPF1 pf1 VPFIXED VIN VIN sg13_lv_pmos w=0.3u l=4u ; 2 x 1 units of the vp diode: its VSG at the centre code
XMPF2 VPFIXED VPFIXED pf1 VIN sg13_lv_pmos w=0.3u l=4u
C_VP VP VSS 5f ; estimate: wire
C_VN VN VSS 5f ; estimate: wire
C_VT vt VSS 5f ; estimate: wire
C_VPF VPFIXED VSS 5f ; estimate: wire
.ends ransc_bias
