* ransc_nov -- current-starved two-phase non-overlap generator for the RANSC switches.
* Cross-coupled NANDs: NAND1(CK, fb2) -> inv (a1) -> inv (fb1);  P1 = C-element(n1, fb1), inverting,
*                      NAND2(CKB, fb1) -> inv (a2) -> inv (fb2);  P2 = C-element(n2, fb2), inverting.
* A phase can rise only after the other phase's NAND output has passed two inverters, so the
* dead time (each edge, at VIN/2) is NAND + 2 inverter delays of the starved gates.
* The starved gates all run at ~13 Is (l=0.5 starving devices: current at small gate area on
* VN/VP; dead time needs no precise ratio).
* Output stage: a C-element, not an inverter. n1 and fb1 carry the same level, fb1 two starved
* delays later; the pull-up (two PMOS in series) needs both low, the pull-down both high, so
* during the slow fb1 edge the side that is turning off is already off. No crowbar flows
* however slow fb1 is (the plain long-l inverter here drew ~26 nA per phase, mostly crowbar),
* and P1 is still driven in both states; it floats only during the ~25 ns in which n1 and fb1
* differ, while P1 holds its previous level on the driver's input.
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
.subckt ransc_nov_invf VIN VSS VN VP A Y
XMPs xp VP  VIN VIN sg13_lv_pmos w=1.05u l=0.5u ng=3 ; ~15 Is: fb stage, a bit faster than the rest: centres the dead time between ss 0 C 1.32 V (57 ns) and ff 70 C 1.08 V (21 ns)
XMPi Y  A   xp  VIN sg13_lv_pmos w=0.15u l=0.13u ; switch, min size for low node C
XMNi Y  A   xn  VSS sg13_lv_nmos w=0.15u l=0.13u ; switch, min size
XMNs xn VN  VSS VSS sg13_lv_nmos w=2.4u l=0.5u ng=8 ; ~15 Is
C_Y Y VSS 1f ; estimate: wire
.ends ransc_nov_invf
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
XI11 VIN VSS VN VP n1  a1  ransc_nov_inv   ; delay
XI12 VIN VSS VN VP a1  fb1 ransc_nov_invf  ; delay; the C-element needs no fast fb edge (26 Is cost 4 nA more), 15 Is only trims the dead time
XMPO1a po1 n1  VIN VIN sg13_lv_pmos w=0.3u l=0.13u ; C-element pull-up, early input n1 at the rail
XMPO1b P1  fb1 po1 VIN sg13_lv_pmos w=0.3u l=0.13u ; late input fb1 next to the output: P1 flips as fb1 passes Vt; 2x W for the stack
XMNO1a no1 n1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; C-element pull-down, early input n1; 2x W for the stack
XMNO1b P1  fb1 no1 VSS sg13_lv_nmos w=0.3u l=0.13u ; late input fb1; drives only the driver's min first stage (~3 fF) in ~3 ns
* --- phase 2
XNA2 VIN VSS VN VP ckb fb1 n2 ransc_nov_nand
XI21 VIN VSS VN VP n2  a2  ransc_nov_inv   ; delay
XI22 VIN VSS VN VP a2  fb2 ransc_nov_invf  ; delay, as XI12
XMPO2a po2 n2  VIN VIN sg13_lv_pmos w=0.3u l=0.13u ; C-element pull-up, as phase 1
XMPO2b P2  fb2 po2 VIN sg13_lv_pmos w=0.3u l=0.13u ; late input fb2 next to the output
XMNO2a no2 n2  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; C-element pull-down, as phase 1
XMNO2b P2  fb2 no2 VSS sg13_lv_nmos w=0.3u l=0.13u ; late input fb2
.ends ransc_nov
