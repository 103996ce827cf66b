* ransc_duty: the duty loop of the clock. Two pumps driven by both phases' switch gates set VC, the
* pull-up of the ring's CK buffer, until the two phases' widths agree whatever the ring's own duty.
* Choice, sizes and settling: doc/clock.rst, Duty loop; doc/failures/80.
.subckt ransc_duty VIN VSS VN VP HOLD G1 G1B G2 G2B VC
* a pump of Is/2 down while phase 1 drives its gates and Is/2 up while phase 2 does;
* each pump runs always and is steered to VC or to dm, so its stack never collapses
* down pump, a VN diode finger stack at half its width: Is/2
XMDN1 dt VN dn1 VSS sg13_lv_nmos w=0.3u l=4u
XMDN2 dn1 VN dn2 VSS sg13_lv_nmos w=0.3u l=4u
XMDN3 dn2 VN dn3 VSS sg13_lv_nmos w=0.3u l=4u
XMDN4 dn3 VN dn4 VSS sg13_lv_nmos w=0.3u l=4u
XMDN5 dn4 VN dn5 VSS sg13_lv_nmos w=0.3u l=4u
XMDN6 dn5 VN dn6 VSS sg13_lv_nmos w=0.3u l=4u
XMDN7 dn6 VN dn7 VSS sg13_lv_nmos w=0.3u l=4u
XMDN8 dn7 VN dn8 VSS sg13_lv_nmos w=0.3u l=4u
XMDN9 dn8 VN dn9 VSS sg13_lv_nmos w=0.3u l=4u
XMDN10 dn9 VN dn10 VSS sg13_lv_nmos w=0.3u l=4u
XMDN11 dn10 VN dn11 VSS sg13_lv_nmos w=0.3u l=4u
XMDN12 dn11 VN VSS VSS sg13_lv_nmos w=0.3u l=4u
XMDAP dt G1B VC VIN sg13_lv_pmos w=0.15u l=0.3u ; to VC while phase 1 is on; l=0.3: leaks little off at fast and hot, small channel charge
XMDAN dt G1 VC VSS sg13_lv_nmos w=0.15u l=0.13u   ; the NMOS half: VC is only ~0.6 V at slow, weak drive for a PMOS
XMDBP dt G1 dm VIN sg13_lv_pmos w=0.15u l=0.3u  ; to dm otherwise
XMDBN dt G1B dm VSS sg13_lv_nmos w=0.15u l=0.13u
* up pump, the VP diode's unit at twice its length: Is/2
XMUP1 up1 VP VIN VIN sg13_lv_pmos w=0.9u l=4u ng=3
XMUP2 up2 VP up1 VIN sg13_lv_pmos w=0.9u l=4u ng=3
XMUP3 up3 VP up2 VIN sg13_lv_pmos w=0.9u l=4u ng=3
XMUP4 ut  VP up3 VIN sg13_lv_pmos w=0.9u l=4u ng=3
XMUCP ut G2B VC VIN sg13_lv_pmos w=0.15u l=0.3u ; to VC while phase 2 is on
XMUCN ut G2 VC VSS sg13_lv_nmos w=0.15u l=0.13u
XMUDP ut G2 dm VIN sg13_lv_pmos w=0.15u l=0.3u  ; to dm otherwise
XMUDN ut G2B dm VSS sg13_lv_nmos w=0.15u l=0.13u
* dm, where the pumps run while not pumping: a diode of the pull-up's width on Is/8 holds it
* 30-100 mV under VC at the corners and samples, and takes what the two pumps leave there
XMDD1 dd1 dm VIN VIN sg13_lv_pmos w=0.15u l=8u
XMDD2 dd2 dm dd1 VIN sg13_lv_pmos w=0.15u l=8u
XMDD3 dd3 dm dd2 VIN sg13_lv_pmos w=0.15u l=8u
XMDD4 dd4 dm dd3 VIN sg13_lv_pmos w=0.15u l=8u
XMDD5 dd5 dm dd4 VIN sg13_lv_pmos w=0.15u l=8u
XMDD6 dd6 dm dd5 VIN sg13_lv_pmos w=0.15u l=8u
XMDD7 dd7 dm dd6 VIN sg13_lv_pmos w=0.15u l=8u
XMDD8 dd8 dm dd7 VIN sg13_lv_pmos w=0.15u l=8u
XMDD9 dd9 dm dd8 VIN sg13_lv_pmos w=0.15u l=8u
XMDD10 dm dm dd9 VIN sg13_lv_pmos w=0.15u l=8u
XMDK1 dm VN dk1 VSS sg13_lv_nmos w=0.15u l=8u
XMDK2 dk1 VN dk2 VSS sg13_lv_nmos w=0.15u l=8u
XMDK3 dk2 VN dk3 VSS sg13_lv_nmos w=0.15u l=8u
XMDK4 dk3 VN dk4 VSS sg13_lv_nmos w=0.15u l=8u
XMDK5 dk4 VN dk5 VSS sg13_lv_nmos w=0.15u l=8u
XMDK6 dk5 VN dk6 VSS sg13_lv_nmos w=0.15u l=8u
XMDK7 dk6 VN dk7 VSS sg13_lv_nmos w=0.15u l=8u
XMDK8 dk7 VN dk8 VSS sg13_lv_nmos w=0.15u l=8u
XMDK9 dk8 VN dk9 VSS sg13_lv_nmos w=0.15u l=8u
XMDK10 dk9 VN dk10 VSS sg13_lv_nmos w=0.15u l=8u
XMDK11 dk10 VN dk11 VSS sg13_lv_nmos w=0.15u l=8u
XMDK12 dk11 VN VSS VSS sg13_lv_nmos w=0.15u l=8u
XCV VC VSS cap_cmim w=7u l=7u ; 74 fF: the loop takes 11-22% of the phases' difference a period; no MOS gate to leak at fast
XMPR VC holdb dm VIN sg13_lv_pmos w=0.15u l=0.3u ; VC preset to dm while held: the loop starts near its point
XMHP holdb HOLD VIN VIN sg13_lv_pmos w=0.15u l=0.13u
XMHN holdb HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends ransc_duty
