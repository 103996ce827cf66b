* ransc_bias: trimmed starving current Is = IBIAS (14 + code) / 96 for the clock path
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
* Subthreshold MOS LSIs", section 3.2). Derivation: doc/clock.rst, doc/failures/11-13.
.subckt ransc_bias VIN VSS IBIAS TRIM2 TRIM1 TRIM0 VN VP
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
* trim mirror in pmos, unit w=0.15 l=4: Iu = 6.25 nA / 12
XMD vt  vt VIN VIN sg13_lv_pmos w=1.8u l=4u ng=12 ; diode, 12 units: Vsg >= 140 mV at every corner
XMB lb  vt VIN VIN sg13_lv_pmos w=2.1u l=4u ng=14 ; base leg a = 14: step 1/14 at code 0, range 1.41 with a code spare each end
XMSB lb VIN VN VSS sg13_lv_nmos w=0.3u l=0.13u    ; dummy switch, always on, as the trim switches
XM1 l1  vt VIN VIN sg13_lv_pmos w=0.15u l=4u       ; TRIM0 leg, 1 unit
XMS1 l1 TRIM0 VN VSS sg13_lv_nmos w=0.3u l=0.13u  ; switch into VN, near ground: full gate drive
XM2 l2  vt VIN VIN sg13_lv_pmos w=0.3u l=4u ng=2   ; TRIM1 leg, 2 units
XMS2 l2 TRIM1 VN VSS sg13_lv_nmos w=0.3u l=0.13u
XM4 l4  vt VIN VIN sg13_lv_pmos w=0.6u l=4u ng=4   ; TRIM2 leg, 4 units
XMS4 l4 TRIM2 VN VSS sg13_lv_nmos w=0.3u l=0.13u
* vn diode, w=0.3 l=6x4: dense enough for Vgs >= 130 mV at ff 70 C
XMND1 VN  VN nd1 VSS sg13_lv_nmos w=0.3u l=4u
XMND2 nd1 VN nd2 VSS sg13_lv_nmos w=0.3u l=4u
XMND3 nd2 VN nd3 VSS sg13_lv_nmos w=0.3u l=4u
XMND4 nd3 VN nd4 VSS sg13_lv_nmos w=0.3u l=4u
XMND5 nd4 VN nd5 VSS sg13_lv_nmos w=0.3u l=4u
XMND6 nd5 VN VSS VSS sg13_lv_nmos w=0.3u l=4u
* copy of Is into the vp diode, same stack
XMNM1 VP  VN nm1 VSS sg13_lv_nmos w=0.3u l=4u
XMNM2 nm1 VN nm2 VSS sg13_lv_nmos w=0.3u l=4u
XMNM3 nm2 VN nm3 VSS sg13_lv_nmos w=0.3u l=4u
XMNM4 nm3 VN nm4 VSS sg13_lv_nmos w=0.3u l=4u
XMNM5 nm4 VN nm5 VSS sg13_lv_nmos w=0.3u l=4u
XMNM6 nm5 VN VSS VSS sg13_lv_nmos w=0.3u l=4u
* vp diode, 3 x 2 units of w=0.3 l=4: one unit in the ring carries 2/3 Is
XMPD1 pd1 VP VIN VIN sg13_lv_pmos w=0.9u l=4u ng=3
XMPD2 VP  VP pd1 VIN sg13_lv_pmos w=0.9u l=4u ng=3
C_VP VP VSS 5f ; estimate: wire
C_VN VN VSS 5f ; estimate: wire
C_VT vt VSS 5f ; estimate: wire
.ends ransc_bias
