* ransc_ring -- 7-stage current-starved ring oscillator, the RANSC clock source.
* Target 1 MHz at tt, 1.2 V, 27 C, trim code 4. The PMOS side is starved hard (Ip ~ Is, the
* VP diode current) and sets the period; the NMOS side runs at k = 3 x Ip. A rising node only
* has to reach Vgs(Ip) of the next inverter NMOS before that stage flips (no supply term), the
* falling edge travels VIN - Vgs at 3 Ip (supply term / 3): k = 3 balances the two (review R3;
* tt sweep 1.08-1.32 V x 0-70 C: -8.5 % .. +13 %, supply-dominated).
* Output buffer: two starved inverters (b1 3 Is up / 13 Is down sets the duty, b2 13 Is both), so
* CK swings rail to rail with a bounded crowbar (a plain inverter on the slow edge drew ~100 nA).
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
*  Subthreshold MOS LSIs", section 3.2: current-starved clock)
* Ports: VIN VSS VN VP CK
.subckt ransc_ring VIN VSS VN VP CK
.subckt ransc_ring_stage VIN VSS VN VP IN OUT
XMPs xp  VP  VIN VIN sg13_lv_pmos w=0.3u l=4u   ; weak side: 1:1 unit of the VP diode, Ip ~ Is; l=4 same Vt as the diode, 1.2 um2 for match
XMPi OUT IN  xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch only: min size keeps the node and C_X small
XMNi OUT IN  xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; min size; its Vgs(Ip) ~0.3 V is the rising-edge travel (R3)
XMNs xn  VN  VSS VSS sg13_lv_nmos w=0.9u l=4u   ; strong side k = 3: three units of the VN diode; narrow so C_X << C_out (R4)
C_OUT OUT VSS 1f ; estimate: wire
.ends ransc_ring_stage
X1 VIN VSS VN VP r7 r1 ransc_ring_stage
X2 VIN VSS VN VP r1 r2 ransc_ring_stage
X3 VIN VSS VN VP r2 r3 ransc_ring_stage
X4 VIN VSS VN VP r3 r4 ransc_ring_stage
X5 VIN VSS VN VP r4 r5 ransc_ring_stage
X6 VIN VSS VN VP r5 r6 ransc_ring_stage
X7 VIN VSS VN VP r6 r7 ransc_ring_stage
* --- output buffer: two starved inverters. The tap node r7 only sees
*     b1's min-size switch gates (same load as r1..r6); each starved stage has high gain, so the
*     slow (Ip) rising edge of r7 is sharpened to ~50 ns, and crowbar is bounded by the starving.
XMPB1s bp1 VP VIN VIN sg13_lv_pmos w=0.3u l=1u   ; ~3 Is vs 13 Is pull-down: puts b1 threshold low on the slow r7 rise, CK duty 50 % (0.9 Is: 64 %, 4.5 Is: 37 %)
XMPB1  b1  r7 bp1 VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size = ring-stage input load
XMNB1  b1  r7 bn1 VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, min size = ring-stage input load
XMNB1s bn1 VN VSS VSS sg13_lv_nmos w=2.1u l=0.5u ng=7 ; ~13 Is pull-down; l=0.5 gives the most current per gate area on VN
C_B1 b1 VSS 1f ; estimate: wire
XMPB2s bp2 VP VIN VIN sg13_lv_pmos w=0.9u l=0.5u ng=3 ; ~13 Is pull-up; l=0.5: most current per gate area on VP
XMPB2  CK  b1 bp2 VIN sg13_lv_pmos w=0.15u l=0.13u ; switch
XMNB2  CK  b1 bn2 VSS sg13_lv_nmos w=0.15u l=0.13u ; switch
XMNB2s bn2 VN VSS VSS sg13_lv_nmos w=2.1u l=0.5u ng=7 ; ~13 Is pull-down: CK edge ~3 fF x 0.6 V / 130 nA ~ 15 ns
C_CK CK VSS 1f ; estimate: wire
.ends ransc_ring
