* ransc_nov: current-starved NAND non-overlap generator with a two-inverter delay in
* each feedback (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage
* Converter for Subthreshold MOS LSIs", section 3.2)
.subckt ransc_nov VIN VSS VNFIXED VPFIXED CK HOLD P1 P2
.subckt ransc_nov_inv VIN VSS VN VP A Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=1.5u l=0.5u ng=5 ; ~15 Is: rising delay; l=0.5 most current per area, fingers of 0.3 um as the vpfixed diode's
XMPi Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size: low node C
XMNi Y  A   xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, min size
XMNs xn VN  VSS VSS sg13_lv_nmos w=0.3u l=4u ng=2 ; ~10 Is: falling delay; fingers of 0.15 um as the IBIAS diode's hold the ratio over process
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_inv
.subckt ransc_nov_invf VIN VSS VN VP A Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=2.4u l=0.5u ng=8 ; ~21 Is: centres the dead time in 20-60 ns
XMPi Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size: low node C
XMNi Y  A   xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, min size
XMNs xn VN  VSS VSS sg13_lv_nmos w=0.6u l=4u ng=4 ; ~18 Is: its fall ends the dead time
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_invf
.subckt ransc_nov_invb VIN VSS VN VP A Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=1.5u l=0.5u ng=5 ; ~15 Is: bounds the crowbar on slow CK edges
XMPi Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size
XMNi Y  A   xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, min size
XMNs xn VN  VSS VSS sg13_lv_nmos w=0.6u l=4u ng=4 ; ~23 Is: fast fall, its delay lengthens phase 2
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_invb
.subckt ransc_nov_nand VIN VSS VN VP A B Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=1.5u l=0.5u ng=5 ; ~15 Is pull-up
XMPA Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; parallel pull-up switch A
XMPB Y  B   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; parallel pull-up switch B
XMNA Y  A   xm  VSS sg13_lv_nmos w=0.3u l=0.13u  ; series pull-down switch A, 2x wide for the stack
XMNB xm B   xn  VSS sg13_lv_nmos w=0.3u l=0.13u  ; series pull-down switch B
XMNs xn VN  VSS VSS sg13_lv_nmos w=0.3u l=4u ng=2 ; ~10 Is pull-down
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_nand
XCKB VIN VSS VNFIXED VPFIXED CK  ckb  ransc_nov_invb  ; starved from the untrimmed bias: the dead time holds over trim codes
* phase 1: C-element of n1 and fb1, pull-up also gated by HOLD and by P2 low
XNA1 VIN VSS VNFIXED VPFIXED CK  fb2 n1 ransc_nov_nand
XI11 VIN VSS VNFIXED VPFIXED n1  a1  ransc_nov_inv   ; delay
XI12 VIN VSS VNFIXED VPFIXED a1  fb1 ransc_nov_invf  ; delay
XMPO1h po1h HOLD VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ; cut while held
XMPO1x po1x P2   po1h VIN sg13_lv_pmos w=0.6u l=0.13u ; interlock: P1 rises only with P2 low
XMPO1a po1  n1   po1x VIN sg13_lv_pmos w=0.3u l=0.13u ; early input n1: min load on the starved node
XMPO1b P1   fb1  po1  VIN sg13_lv_pmos w=0.3u l=0.13u ; late input fb1 next to the output
XMNO1a no1  n1   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, early input n1
XMNO1b P1   fb1  no1  VSS sg13_lv_nmos w=0.3u l=0.13u ; late input fb1
XMNO1h P1   HOLD VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ; holds P1 low until released
* phase 2: as phase 1
XNA2 VIN VSS VNFIXED VPFIXED ckb fb1 n2 ransc_nov_nand
XI21 VIN VSS VNFIXED VPFIXED n2  a2  ransc_nov_inv   ; delay
XI22 VIN VSS VNFIXED VPFIXED a2  fb2 ransc_nov_invf  ; delay
XMPO2h po2h HOLD VIN  VIN sg13_lv_pmos w=0.6u l=0.13u ; cut while held
XMPO2x po2x P1   po2h VIN sg13_lv_pmos w=0.6u l=0.13u ; interlock: P2 rises only with P1 low
XMPO2a po2  n2   po2x VIN sg13_lv_pmos w=0.3u l=0.13u ; early input n2
XMPO2b P2   fb2  po2  VIN sg13_lv_pmos w=0.3u l=0.13u ; late input fb2
XMNO2a no2  n2   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ; pull-down, early input n2
XMNO2b P2   fb2  no2  VSS sg13_lv_nmos w=0.3u l=0.13u ; late input fb2
XMNO2h P2   HOLD VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ; holds P2 low until released
.ends ransc_nov
