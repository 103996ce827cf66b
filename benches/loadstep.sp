* RANSC load step: the whole converter at 1 uA, the sink stepped to 10 uA and back
.param trim_code=4
.param tramp=5u tstep=50u tback=90u tstop=130u ilow=1u ihigh=10u tedge=10n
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
* load: the NMOS mirror sink, its reference stepped with 10 ns edges, plus 10 pF
VAUX aux 0 1.2
IREF aux nref pwl(0 {ilow} {tstep} {ilow} {tstep+tedge} {ihigh} {tback} {ihigh} {tback+tedge} {ilow})
XMLD nref nref 0 0 sg13_lv_nmos w=2u l=2u
XMLO sink nref 0 0 sg13_lv_nmos w=2u l=2u
VSINK vout sink 0
CLOAD vout 0 10p
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(vout) i(vsink) v(xdut.g1)
.tran 2n {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loadstep.txt v(vin) v(vout) i(vsink) v(xdut.g1)
.endc
.end
