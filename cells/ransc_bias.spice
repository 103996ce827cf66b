* ransc_bias -- trimmable bias for the RANSC current-starved clock path.
* IBIAS (50 nA, sunk by the IP) sets a subthreshold NMOS mirror; a base leg plus
* binary legs (1x/2x/4x units, TRIM2 = MSB) sum Is = Iu*(14 + code), Iu = 0.6 nA,
* into a PMOS diode (VP); a 1:1 PMOS leg feeds an NMOS diode (VN).
* code 4 (100) = centre: Is = 18 Iu = 10.7 nA; step = Iu = 1/14 of code 0 (7.1 %).
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
*  Subthreshold MOS LSIs", section 3.2: current-starved clock and bias mirror)
* Ports: VIN VSS IBIAS TRIM2 TRIM1 TRIM0 VN VP. TRIM pins static: 1 = VIN, 0 = VSS.
* Mirror unit N: 8 series w=0.15 l=1 (same L everywhere so the reverse short-channel
* Vt shift cancels in the ratios). Mirror unit P: w=0.3 l=4, diodes built as
* 2 parallel x 2 series units (same W/L as one unit, 4x the area for matching).
.subckt ransc_bias VIN VSS IBIAS TRIM2 TRIM1 TRIM0 VN VP
* --- N mirror unit = 8 series w=0.15 l=1 (w/l_eff 0.15/8, 1.2 um2). The stack lifts the diode
*     Vgs to ~0.16 V (0.11 V at 70 C) so it stays saturated, and the lower devices of every leg
*     sit at the diode's small Vds: ratio drift 27 -> 70 C +2.6 % (single l=2 device: +30 %).
*     DIBL in the top leg device adds ~+2.5 % to every leg; the 86-unit count absorbs it.
* --- input diode: 86 units carry IBIAS = 50 nA -> Iu = 0.6 nA, 103 um2 of matching area
XMN01 IBIAS IBIAS n0_1 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 1/8: 86 units, Iu = IBIAS*1.025/86 = 0.6 nA (1.025 = leg DIBL); count sets f = 1 MHz at code 4
XMN02 n0_1 IBIAS n0_2 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 2/8
XMN03 n0_2 IBIAS n0_3 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 3/8
XMN04 n0_3 IBIAS n0_4 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 4/8
XMN05 n0_4 IBIAS n0_5 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 5/8
XMN06 n0_5 IBIAS n0_6 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 6/8
XMN07 n0_6 IBIAS n0_7 VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 7/8
XMN08 n0_7 IBIAS VSS VSS sg13_lv_nmos w=12.90u l=1u ng=86 ; diode 8/8
* --- base leg: 14 units, always on (a = 14 > 13: step = 1/14 = 7.1 % at code 0), 17 um2
XMNB1 nb IBIAS nb_1 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 1/8: 14 Iu = 8.3 nA
XMNB2 nb_1 IBIAS nb_2 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 2/8
XMNB3 nb_2 IBIAS nb_3 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 3/8
XMNB4 nb_3 IBIAS nb_4 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 4/8
XMNB5 nb_4 IBIAS nb_5 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 5/8
XMNB6 nb_5 IBIAS nb_6 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 6/8
XMNB7 nb_6 IBIAS nb_7 VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 7/8
XMNB8 nb_7 IBIAS VSS VSS sg13_lv_nmos w=2.10u l=1u ng=14 ; base leg 8/8
XMSB  VP  VIN   nb  VSS sg13_lv_nmos w=0.3u l=0.13u ; dummy always-on switch, copies the trim switches' drop
* --- binary trim legs (TRIM0 = 1 Iu, TRIM1 = 2 Iu, TRIM2 = 4 Iu), switched on the drain side
XMN11 n1 IBIAS n1_1 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 1/8: 1 Iu
XMN12 n1_1 IBIAS n1_2 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 2/8
XMN13 n1_2 IBIAS n1_3 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 3/8
XMN14 n1_3 IBIAS n1_4 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 4/8
XMN15 n1_4 IBIAS n1_5 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 5/8
XMN16 n1_5 IBIAS n1_6 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 6/8
XMN17 n1_6 IBIAS n1_7 VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 7/8
XMN18 n1_7 IBIAS VSS VSS sg13_lv_nmos w=0.15u l=1u ; LSB leg 8/8
XMS1  VP  TRIM0 n1  VSS sg13_lv_nmos w=0.3u l=0.13u ; switch: min L, Vgs = VIN, drop of mV
XMN21 n2 IBIAS n2_1 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; leg 1/8: 2 Iu
XMN22 n2_1 IBIAS n2_2 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 2/8
XMN23 n2_2 IBIAS n2_3 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 3/8
XMN24 n2_3 IBIAS n2_4 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 4/8
XMN25 n2_4 IBIAS n2_5 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 5/8
XMN26 n2_5 IBIAS n2_6 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 6/8
XMN27 n2_6 IBIAS n2_7 VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 7/8
XMN28 n2_7 IBIAS VSS VSS sg13_lv_nmos w=0.30u l=1u ng=2 ; 2 Iu leg 8/8
XMS2  VP  TRIM1 n2  VSS sg13_lv_nmos w=0.3u l=0.13u ; switch
XMN41 n4 IBIAS n4_1 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 1/8: 4 Iu
XMN42 n4_1 IBIAS n4_2 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 2/8
XMN43 n4_2 IBIAS n4_3 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 3/8
XMN44 n4_3 IBIAS n4_4 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 4/8
XMN45 n4_4 IBIAS n4_5 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 5/8
XMN46 n4_5 IBIAS n4_6 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 6/8
XMN47 n4_6 IBIAS n4_7 VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 7/8
XMN48 n4_7 IBIAS VSS VSS sg13_lv_nmos w=0.60u l=1u ng=4 ; MSB leg 8/8
XMS4  VP  TRIM2 n4  VSS sg13_lv_nmos w=0.3u l=0.13u ; switch

* --- PMOS diode (VP): Is flows here; 2 parallel x 2 series units = w/l 0.3/4 at 4.8 um2
XMPD1a pd1 VP VIN VIN sg13_lv_pmos w=0.3u l=4u ; diode upper half, branch a (series stack = same Vt as unit L)
XMPD1b VP  VP pd1 VIN sg13_lv_pmos w=0.3u l=4u ; diode lower half, branch a
XMPD2a pd2 VP VIN VIN sg13_lv_pmos w=0.3u l=4u ; diode upper half, branch b
XMPD2b VP  VP pd2 VIN sg13_lv_pmos w=0.3u l=4u ; diode lower half, branch b
* --- PMOS mirror leg 1:1 into the NMOS diode (VN): same 2x2 composite for matching
XMPM1a pm1 VP VIN VIN sg13_lv_pmos w=0.3u l=4u ; mirror leg upper, branch a
XMPM1b VN  VP pm1 VIN sg13_lv_pmos w=0.3u l=4u ; mirror leg lower, branch a
XMPM2a pm2 VP VIN VIN sg13_lv_pmos w=0.3u l=4u ; mirror leg upper, branch b
XMPM2b VN  VP pm2 VIN sg13_lv_pmos w=0.3u l=4u ; mirror leg lower, branch b
* --- NMOS diode (VN): Is, 2x2 composite of the N starving unit w=0.3 l=4
XMND1a VN  VN nd1 VSS sg13_lv_nmos w=0.3u l=4u ; diode upper half, branch a
XMND1b nd1 VN VSS VSS sg13_lv_nmos w=0.3u l=4u ; diode lower half, branch a
XMND2a VN  VN nd2 VSS sg13_lv_nmos w=0.3u l=4u ; diode upper half, branch b
XMND2b nd2 VN VSS VSS sg13_lv_nmos w=0.3u l=4u ; diode lower half, branch b
C_VP VP VSS 5f  ; estimate: wire
C_VN VN VSS 5f  ; estimate: wire
.ends ransc_bias
