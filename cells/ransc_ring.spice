* ransc_ring: seven current-starved inverters and a starved two-stage buffer to CK, whose
* first stage's pull-up the duty loop sets through VC (cells/ransc_duty.spice)
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
* Subthreshold MOS LSIs", section 3.2). Clock law, duty loop and sizes: doc/clock.rst.
.subckt ransc_ring VIN VSS VN VP VC CK
.subckt ransc_ring_stage VIN VSS VN VP IN OUT
XMPs xp  VP  VIN VIN sg13_lv_pmos w=0.3u l=4.24u ; weak side, a vp-diode unit 6% longer: 4% under 2/3 Is keeps fast with mismatch under 1.2 MHz
XMPi OUT IN  xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size for a small node
XMNi OUT IN  xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; min size; its threshold is the rising node's travel
XMNs xn  VN  VSS VSS sg13_lv_nmos w=0.27u l=4u   ; strong side, k = 8 times the weak: least process spread; narrow, so a small node capacitance
C_OUT OUT VSS 1f ; estimate: wire
.ends ransc_ring_stage
X1 VIN VSS VN VP r7 r1 ransc_ring_stage
X2 VIN VSS VN VP r1 r2 ransc_ring_stage
X3 VIN VSS VN VP r2 r3 ransc_ring_stage
X4 VIN VSS VN VP r3 r4 ransc_ring_stage
X5 VIN VSS VN VP r4 r5 ransc_ring_stage
X6 VIN VSS VN VP r5 r6 ransc_ring_stage
X7 VIN VSS VN VP r6 r7 ransc_ring_stage
* buffer
XMPB1s bp1 VC  VIN VIN sg13_lv_pmos w=0.15u l=8u   ; b1's rise, so CK's fall, set by the duty loop; long: VC sits ~0.4 V under VIN, where off switches leak little
XMPB1  b1  r7 bp1 VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, same load on r7 as a ring stage
XMNB1  b1  r7 bn1 VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, same load on r7 as a ring stage
XMNB1s bn1 VN VSS VSS sg13_lv_nmos w=0.43u l=4u   ; ~13 times the weak side; l=4 as the diodes, so the duty holds over process
C_B1 b1 VSS 1f ; estimate: wire
XMPB2s bp2 VP VIN VIN sg13_lv_pmos w=0.9u l=0.5u ng=3 ; ~13 Is pull-up for a sharp CK edge
XMPB2  CK  b1 bp2 VIN sg13_lv_pmos w=0.15u l=0.13u ; switch
XMNB2  CK  b1 bn2 VSS sg13_lv_nmos w=0.15u l=0.13u ; switch
XMNB2s bn2 VN VSS VSS sg13_lv_nmos w=0.35u l=0.5u     ; ~13 Is pull-down
C_CK CK VSS 1f ; estimate: wire
.ends ransc_ring
