* RANSC falling-input bench: the input ramped to the supply in 5 us, settled at 5 uA, taken down to 0.2 V and back
* the fall starts at 55 us: with the clock's duty loop the slow corner's samples run their first
* phases near 28 us, and the output's settled mean before the fall needs two 5-period windows
.param trim_code=4
.param tramp=5u tfall=55u tdown=20u thold=10u tup=20u vlow=0.2 iload=5u
* the record: 105 us after the input's return, the recovery row's 100 us and a margin; it stops at tcheck
* instead once the output has stayed above 91% of its mean before the fall for the last tabove
.param tstop=210u tcheck=135u tabove=10u
.csparam tstop={tstop}
.csparam tfall={tfall}
.csparam tcheck={tcheck}
.csparam tabove={tabove}
* input: ramp from 0, the fall at tfall, a hold at vlow, the return; through 10 Ohm of source resistance
VSRC vsrc 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall+tdown} {vlow} {tfall+tdown+thold} {vlow} {tfall+tdown+thold+tup} {vdd})
RSRC vsrc vin 10
* 50 nA bias, hung on the input node: zero at VIN = 0, full from 0.8 V, so it sags with the input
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
.save v(vin) v(vout) i(vsrc) v(xdut.g1) v(xdut.g1b) v(xdut.g1h) v(xdut.g2) v(xdut.g2b) v(xdut.g2h) v(xdut.cta) v(xdut.xpwr.cba) v(xdut.ctb) v(xdut.xpwr.cbb) v(xdut.hold) v(xdut.xuvlo.det) v(xdut.xhold.kg)
.tran 2n {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when time > $&tcheck
run
* a rough look only, to spare the rest of the run (resume would repeat a finished one, and
* a run that stopped on an error is left as it is):
* ransc/bench.py measures the record and fails one that stopped before the output had
* stayed back above 90% of its settled mean for tabove
let stopped = time[length(time) - 1]
if stopped < tstop & stopped >= tcheck
  let before = tfall - 10u
  meas tran premean avg v(vout) from=$&before to=$&tfall
  let since = tcheck - tabove
  meas tran lowest min v(vout) from=$&since to=$&tcheck
  if lowest < 0.91 * premean
    delete all
    resume
  end
end
wrdata fall.txt v(vin) v(vout) i(vsrc) v(xdut.g1) v(xdut.g1b) v(xdut.g1h) v(xdut.g2) v(xdut.g2b) v(xdut.g2h) v(xdut.cta) v(xdut.xpwr.cba) v(xdut.ctb) v(xdut.xpwr.cbb) v(xdut.hold) v(xdut.xuvlo.det) v(xdut.xhold.kg)
.endc
.end
