* ransc_uvlo: undervoltage lockout, HOLD high until the input can run the clock path and
* drivers, with hysteresis; HOLD stays high with no current into IBIAS.
* Derivation: doc/failures/51-slow-ramp-overlap.rst, 78, 77, 84 and 86
.subckt ransc_uvlo VIN VSS IBIAS VN VP HOLD
* reference: a PMOS diode to VSS on about Is/20; its Vsg and the switch's set the threshold
XMPR1 r1  VP  VIN VIN sg13_lv_pmos w=0.15u l=8u  ; about Is/20: half the VP diode's unit W, 8x its L
XMPR2 r2  VP  r1  VIN sg13_lv_pmos w=0.15u l=8u
XMPR3 r3  VP  r2  VIN sg13_lv_pmos w=0.15u l=8u
XMPR4 ref VP  r3  VIN sg13_lv_pmos w=0.15u l=8u
XMPD  ref VSS VSS ref sg13_lv_pmos w=0.15u l=8u  ; reference diode, own well: its long gate holds ref to VSS
* detector: a few Is through a switch that opens once VIN - ref passes its Vsg
XMPU  up  VP  VIN VIN sg13_lv_pmos w=0.9u l=0.5u ng=3 ; about 9 Is, well above the held sink of 3.5 Is, on a small gate
XMPS  det ref up  VIN sg13_lv_pmos w=0.15u l=2u  ; threshold switch: a short gate couples ref little to a falling VIN
* sink: about Is/2 always and 3 Is more while held, so the release needs more input than the hold
XMNB1  det VN  b1  VSS sg13_lv_nmos w=0.6u l=8u ; about Is/2: the VN diode's W, twice its L; lifts the falling threshold (note 84)
XMNB2  b1  VN  b2  VSS sg13_lv_nmos w=0.6u l=8u
XMNB3  b2  VN  b3  VSS sg13_lv_nmos w=0.6u l=8u
XMNB4  b3  VN  b4  VSS sg13_lv_nmos w=0.6u l=8u
XMNB5  b4  VN  b5  VSS sg13_lv_nmos w=0.6u l=8u
XMNB6  b5  VN  b6  VSS sg13_lv_nmos w=0.6u l=8u
XMNB7  b6  VN  b7  VSS sg13_lv_nmos w=0.6u l=8u
XMNB8  b7  VN  b8  VSS sg13_lv_nmos w=0.6u l=8u
XMNB9  b8  VN  b9  VSS sg13_lv_nmos w=0.6u l=8u
XMNB10 b9  VN  b10 VSS sg13_lv_nmos w=0.6u l=8u
XMNB11 b10 VN  b11 VSS sg13_lv_nmos w=0.6u l=8u
XMNB12 b11 VN  VSS VSS sg13_lv_nmos w=0.6u l=8u
XMNH   det detb h1 VSS sg13_lv_nmos w=0.15u l=0.13u ; hysteresis switch, on while det is low
XMNH1  h1  VN  h2  VSS sg13_lv_nmos w=0.3u l=4u  ; 3 Is, two of the VN diode's units
XMNH2  h2  VN  VSS VSS sg13_lv_nmos w=0.3u l=4u
XMNL   det nobias VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; holds det low while there is no bias: the comparator draws nothing
* comparator output
XMPO  detb det VIN VIN sg13_lv_pmos w=0.15u l=0.5u ; small gate: det little coupled to VIN
XMNO  detb det VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* timer: late charges on Is/3 once det is high; a fixed charge, not a check of Is: a few us at full Is,
* about 60 us at a tenth of it
XMPT1 t1   VP   VIN VIN sg13_lv_pmos w=0.15u l=4u  ; about Is/3, long: little leakage with no Is
XMPT2 late detb t1  VIN sg13_lv_pmos w=0.15u l=0.13u ; on while det is high
XMNT  late detb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; reset at once when det falls, beats XMPL
XMNC  VSS  late VSS VSS sg13_lv_nmos w=1u l=2u      ; about 30 fF to VSS once late is past its threshold (inversion); far less below
XMNK  late VSS  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; off: out-leaks the timer with no Is
XMPL  late HOLD VIN VIN sg13_lv_pmos w=0.15u l=1u   ; latch: late to VIN once released, a clean edge
* no bias: with the pin open nothing holds IBIAS up, and leakage alone could run the timer
XMPX nobias VIN   VIN VIN sg13_lv_pmos w=3u l=0.13u    ; off: its leakage lifts nobias when IBIAS is at VSS
XMNX nobias IBIAS VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ; on from the pin's 0.13 V at 40 nA, ff 70 C: nobias at VSS
XMNR late   nobias VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; resets the timer, beats XMPL as XMNT does
* output: rail-fed, HOLD at VIN until late is up
XMPW  HOLD late VIN VIN sg13_lv_pmos w=0.15u l=0.13u ; small gate: late little coupled to VIN
XMNW  HOLD late VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends ransc_uvlo
