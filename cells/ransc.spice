* ransc: top cell of the RANSC 2:1 interleaved switched-capacitor step-down converter
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
* Subthreshold MOS LSIs", sections 3.1-3.4). Wiring only; every block is a leaf cell.
*   VIN    input rail 1.08-1.32 V; also supplies bias, clock and drivers
*   VSS    ground, p-substrate
*   VOUT   about VIN/2 to the logic domain, 5 uA rated
*   IBIAS  50 nA reference current sunk by the IP
*   TRIM2 TRIM1 TRIM0  static trim code (VIN = 1); code 4 (100) is the untrimmed centre
.subckt ransc VIN VSS VOUT IBIAS TRIM2 TRIM1 TRIM0
XBIAS VIN VSS IBIAS TRIM2 TRIM1 TRIM0 VN VP ransc_bias   ; starving current Is = Iu (a + code)
XRING VIN VSS VN VP CK ransc_ring                        ; seven current-starved stages, ~1 MHz
XNOV  VIN VSS VN VP CK P1 P2 ransc_nov                   ; P1, P2 never high together
XDRV1 VIN VSS VOUT P1 G1 G1B G1H ransc_drv               ; phase 1: A series, B parallel
XDRV2 VIN VSS VOUT P2 G2 G2B G2H ransc_drv               ; phase 2: B series, A parallel
XPWR  VIN VSS VOUT G1 G1B G1H G2 G2B G2H ransc_power     ; the two anti-phase branches
.ends ransc
