* ransc_nov -- current-starved two-phase non-overlap generator for the RANSC switches.
* Cross-coupled NANDs: NAND1(CK, fb2) -> inv -> inv (= fb1) -> out inv = P1,
*                      NAND2(CKB, fb1) -> inv -> inv (= fb2) -> out inv = P2.
* A phase can rise only after the other phase's NAND output has passed two inverters, so the
* dead time (each edge, at VIN/2) is NAND + 2 inverter delays of the starved gates.
* The starved gates run at ~13 Is (fb stages ~26 Is; l=0.5 starving devices: current at small gate area on
* VN/VP; dead time needs no precise ratio). Outputs end in a weak long-l plain inverter
* that drives ~10 fF (first stage of the switch driver) with little crowbar.
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
*  Subthreshold MOS LSIs", section 3.2: non-overlapping clock generator)
* Ports: VIN VSS VN VP CK P1 P2
.subckt ransc_nov VIN VSS VN VP CK P1 P2
.subckt ransc_nov_inv VIN VSS VN VP A Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=0.9u l=0.5u ng=3 ; ~13 Is: sets the rising delay (dead time); l=0.5 most current per area
XMPi Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size for low node C
XMNi Y  A   xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, min size
XMNs xn VN  VSS VSS sg13_lv_nmos w=2.1u l=0.5u ng=7 ; ~13 Is: sets the falling delay (dead time)
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_inv
.subckt ransc_nov_inv2 VIN VSS VN VP A Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=1.8u l=0.5u ng=6 ; ~26 Is: fb node also loads the output inverter, a fast edge bounds its crowbar
XMPi Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u  ; switch
XMNi Y  A   xn  VSS sg13_lv_nmos w=0.15u l=0.13u  ; switch
XMNs xn VN  VSS VSS sg13_lv_nmos w=4.2u l=0.5u ng=14 ; ~26 Is
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_inv2
.subckt ransc_nov_nand VIN VSS VN VP A B Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=0.9u l=0.5u ng=3 ; ~13 Is pull-up
XMPA Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; parallel pull-up switch A
XMPB Y  B   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; parallel pull-up switch B
XMNA Y  A   xm  VSS sg13_lv_nmos w=0.3u l=0.13u  ; series pull-down switch A, 2x wide for the stack
XMNB xm B   xn  VSS sg13_lv_nmos w=0.3u l=0.13u  ; series pull-down switch B
XMNs xn VN  VSS VSS sg13_lv_nmos w=2.1u l=0.5u ng=7 ; ~13 Is pull-down
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_nand
XCKB VIN VSS VN VP CK  ckb ransc_nov_inv   ; CKB, starved: CK edges are not sharp enough for a plain gate
* --- phase 1
XNA1 VIN VSS VN VP CK  fb2 n1 ransc_nov_nand
XI11 VIN VSS VN VP n1  a1  ransc_nov_inv
XI12 VIN VSS VN VP a1  fb1 ransc_nov_inv2
XMPO1 P1 fb1 VIN VIN sg13_lv_pmos w=0.15u l=1u ; weak long-l output: 10 fF in ~2 ns; min W (crowbar charge ~ W^2/I_in)
XMNO1 P1 fb1 VSS VSS sg13_lv_nmos w=0.15u l=1u ; weak long-l output, min W
* --- phase 2
XNA2 VIN VSS VN VP ckb fb1 n2 ransc_nov_nand
XI21 VIN VSS VN VP n2  a2  ransc_nov_inv
XI22 VIN VSS VN VP a2  fb2 ransc_nov_inv2
XMPO2 P2 fb2 VIN VIN sg13_lv_pmos w=0.15u l=1u ; weak long-l output: 10 fF in ~2 ns; min W (crowbar charge ~ W^2/I_in)
XMNO2 P2 fb2 VSS VSS sg13_lv_nmos w=0.15u l=1u ; weak long-l output, min W
.ends ransc_nov
