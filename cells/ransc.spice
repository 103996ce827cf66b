* ransc: top cell of the RANSC 2:1 interleaved switched-capacitor step-down converter
* (T. Hirose, T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
* Subthreshold MOS LSIs", sections 3.1-3.4); wiring and the input's decoupling
.subckt ransc VIN VSS VOUT IBIAS TRIM2 TRIM1 TRIM0
XBIAS VIN VSS IBIAS TRIM2 TRIM1 TRIM0 VN VP VPFIXED ransc_bias
XRING VIN VSS VN VP VC CK ransc_ring
XUVLO VIN VSS IBIAS VN VP HOLD ransc_uvlo
XNOV  VIN VSS IBIAS VPFIXED CK HOLDK P1 P2 ransc_nov ; starved from the untrimmed references: the IBIAS diode and VPFIXED;
*                                                     held by HOLDK, which outlasts the top plates' keepers (ransc_hold)
XDRV1 VIN VSS VOUT P1 G1 G1B G1H ransc_drv     ; phase 1: branch A series, B parallel
XDRV2 VIN VSS VOUT P2 G2 G2B G2H ransc_drv     ; phase 2: branch B series, A parallel
XPWR  VIN VSS VOUT G1 G1B G1H G2 G2B G2H CTA CTB ransc_power
* the input's own decoupling, 2 x 8.45 pF = 16.9 pF (11,250 um2 of MIM): each S1 turn-on draws about
* 0.33 pC within a few ns (tt, 5 uA), which this alone holds to about 20 mV (1.6% of VIN) from a
* supply that cannot follow a 0.4 ns edge; the bare pin (about 7 fF) left the spike on the
* source. Behind 10 Ohm and 5 nH it damps the pin's ringing (7.9 mV peak to peak against
* 12.4 mV bare, and 22.4 mV with a 2 pF unit). Bottom plate on VSS, so its plate parasitic
* costs nothing. Decks that wire the blocks without this cell carry the same two units.
XCDEC1 VIN VSS cap_cmim w=75u l=75u
XCDEC2 VIN VSS cap_cmim w=75u l=75u
* the clock's duty loop reads both phases' switch gates and sets the ring's CK buffer through VC;
* last in the cell, so the blocks above keep the mismatch draws they had before it (doc/clock.rst)
XDUTY VIN VSS VN VP HOLD G1 G1B G2 G2B VC ransc_duty
* while held, the top plates are kept at the input (doc/failures/89); after the loop, for the same reason
XHOLD VIN VSS HOLD CTA CTB HOLDK ransc_hold
.ends ransc
