* RANSC clock bench: bias, ring, non-overlap and both drivers loaded as in the core
* Run by ransc/trim.py at the picked trim_code, at the corner's own supply, temperature
* and mismatch sample; writes clock.txt.
.param trim_code=4
.param tstop=60u
VSRC vsrc 0 pwl(0 0 2u {vdd})
RSRC vsrc vin 10
BIB vin ibias i=50n*min(1, max(0, v(vin)/0.8))
BT2 t2 0 v=v(vin)*floor(trim_code/4)
BT1 t1 0 v=v(vin)*floor((trim_code-4*floor(trim_code/4))/2)
BT0 t0 0 v=v(vin)*(trim_code-2*floor(trim_code/2))
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k
XBIAS vin 0 ibias trim2 trim1 trim0 vn vp vpfixed ransc_bias
XRING vin 0 vn vp vc ck ransc_ring
XUVLO vin 0 ibias vn vp hold ransc_uvlo
XNOV  vin 0 ibias vpfixed ck hold p1 p2 ransc_nov
XDRV1 vin 0 vo p1 g1 g1b g1h ransc_drv
XDRV2 vin 0 vo p2 g2 g2b g2h ransc_drv
* switch gates of ransc_power, phase 1: S2 of A and S4 of B on G1, S1 of A on G1B, S3 of B on G1H
XL2A vo  g1  vo  0   sg13_lv_nmos w=2u l=0.5u
XL4B 0   g1  0   0   sg13_lv_nmos w=1.5u l=0.13u
XL1A vin g1b vin vin sg13_lv_pmos w=3u l=0.13u
XL3B vo  g1h vo  0   sg13_lv_nmos w=2u l=0.5u
* phase 2: S2 of B and S4 of A on G2, S1 of B on G2B, S3 of A on G2H
XL2B vo  g2  vo  0   sg13_lv_nmos w=2u l=0.5u
XL4A 0   g2  0   0   sg13_lv_nmos w=1.5u l=0.13u
XL1B vin g2b vin vin sg13_lv_pmos w=3u l=0.13u
XL3A vo  g2h vo  0   sg13_lv_nmos w=2u l=0.5u
* the core's gate straps as extracted (doc/layout.rst)
CSG1 g1 0 2.9f
CSG2 g2 0 2.9f
CSB1 g1b 0 1.0f
CSB2 g2b 0 1.0f
CSH1 g1h 0 1.3f
CSH2 g2h 0 1.3f
* output rail of the OUTH stages: the core's 2:1 level behind its output resistance, no ideal source
* (0.574 V at tt and 0.511 V at slow on the load bench), its reservoir and the 5 uA load
VDIV vin vdt 0                          ; the divider's current, apart from the clock path's (model bench)
XRCU vdt vo 0 rppd w=0.5u l=20u        ; divider of two ~10 kOhm: VIN/2 behind ~5 kOhm,
XRCD vo  0  0 rppd w=0.5u l=20u         ; the two branches' output resistance
XCR1 vo 0 cap_cmim w=75u l=75u          ; Cres, 9 x 75 x 75 um as in ransc_power
XCR2 vo 0 cap_cmim w=75u l=75u
XCR3 vo 0 cap_cmim w=75u l=75u
XCR4 vo 0 cap_cmim w=75u l=75u
XCR5 vo 0 cap_cmim w=75u l=75u
XCR6 vo 0 cap_cmim w=75u l=75u
XCR7 vo 0 cap_cmim w=75u l=75u
XCR8 vo 0 cap_cmim w=75u l=75u
XCR9 vo 0 cap_cmim w=75u l=75u
VAUX aux 0 1.2
IREF aux nref 5u
XMLD nref nref 0 0 sg13_lv_nmos w=2u l=2u
XMLO vo nref 0 0 sg13_lv_nmos w=2u l=2u
CLOAD vo 0 10p
* the input's decoupling, as in the top cell (cells/ransc.spice)
XCDEC1 vin 0 cap_cmim w=75u l=75u
XCDEC2 vin 0 cap_cmim w=75u l=75u
* the clock's duty loop, last as in the top cell, so the blocks above keep their mismatch draws
XDUTY vin 0 vn vp hold g1 g1b g2 g2b vc ransc_duty
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(vo) v(g1) v(g1b) v(g1h) v(g2) v(g2b) v(g2h) i(vsrc) i(vdiv)
.tran 2n {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata clock.txt v(vin) v(vo) v(g1) v(g1b) v(g1h) v(g2) v(g2b) v(g2h) i(vsrc) i(vdiv)
.endc
.end
