* RANSC with the IBIAS pin left open: the start-up bench's converter from a 100 us input ramp
* With no bias current every switch must stay off: G1 and G2 stay
* low, G1B and G2B at VIN, G1H and G2H at VOUT, and the input draws only leakage.
.param trim_code=4
.param tramp=100u tstop=140u iload=5u
VSRC vsrc 0 pwl(0 0 {tramp} {vdd})
RSRC vsrc vin 10
BT2 t2 0 v=v(vin)*floor(trim_code/4)
BT1 t1 0 v=v(vin)*floor((trim_code-4*floor(trim_code/4))/2)
BT0 t0 0 v=v(vin)*(trim_code-2*floor(trim_code/2))
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k
* the IBIAS pin: nothing connected
XDUT vin 0 vout ibias trim2 trim1 trim0 ransc
VAUX aux 0 1.2
IREF aux nref {iload}
XMLD nref nref 0 0 sg13_lv_nmos w=2u l=2u
XMLO sink nref 0 0 sg13_lv_nmos w=2u l=2u
VSINK vout sink 0
CLOAD vout 0 10p
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(vout) i(vsrc) v(xdut.g1) v(xdut.g2) v(xdut.g1b) v(xdut.g2b) v(xdut.g1h) v(xdut.g2h) v(xdut.xhold.kg)
.tran 2n {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata ibias_open.txt v(vin) v(vout) i(vsrc) v(xdut.g1) v(xdut.g2) v(xdut.g1b) v(xdut.g2b) v(xdut.g1h) v(xdut.g2h) v(xdut.xhold.kg)
.endc
.end
