* RANSC start-up bench: the whole converter from an input ramp, 5 uA transistor sink + 10 pF
.param trim_code=4
.param tramp=5u tstop=60u iload=5u
* input: ramp from 0 through 10 Ohm of source resistance
VSRC vsrc 0 pwl(0 0 {tramp} {vdd})
RSRC vsrc vin 10
* 50 nA bias, hung on the input node: zero at VIN = 0, full from 0.8 V
BIB vin ibias i=50n*min(1, max(0, v(vin)/0.8))
* trim pins through 1 kOhm to VIN (1) or VSS (0)
BT2 t2 0 v=v(vin)*floor(trim_code/4)
BT1 t1 0 v=v(vin)*floor((trim_code-4*floor(trim_code/4))/2)
BT0 t0 0 v=v(vin)*(trim_code-2*floor(trim_code/2))
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k
XDUT vin 0 vout ibias trim2 trim1 trim0 ransc
* load: NMOS mirror sink, 5 uA (saturated above 0.3 V), plus 10 pF for the logic domain;
* its reference comes from a bench rail that is not the converter's input
VAUX aux 0 1.2
IREF aux nref {iload}
XMLD nref nref 0 0 sg13_lv_nmos w=2u l=2u
XMLO sink nref 0 0 sg13_lv_nmos w=2u l=2u
VSINK vout sink 0
CLOAD vout 0 10p
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(vout) v(xdut.g1) v(xdut.g1b) v(xdut.g1h) v(xdut.g2) v(xdut.g2b) v(xdut.g2h) v(xdut.cta) v(xdut.xpwr.cba) v(xdut.ctb) v(xdut.xpwr.cbb) v(xdut.xhold.kg)
.tran 2n {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata startup.txt v(vin) v(vout) v(xdut.g1) v(xdut.g1b) v(xdut.g1h) v(xdut.g2) v(xdut.g2b) v(xdut.g2h) v(xdut.cta) v(xdut.xpwr.cba) v(xdut.ctb) v(xdut.xpwr.cbb) v(xdut.xhold.kg)
.endc
.end
