* RANSC with the IBIAS pin left open: the start-up bench's converter from the input ramp
* With no bias current every switch must stay off (design review R15, R20): G1 and G2 stay
* low, G1B and G2B at VIN, G1H and G2H at VOUT, and the input draws only leakage.
.param trim_code=4
.param tramp=5u tstop=40u iload=5u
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
.save v(vin) v(vout) i(vsrc) v(xdut.g1) v(xdut.g2) v(xdut.g1b) v(xdut.g2b) v(xdut.g1h) v(xdut.g2h)
.tran 2n {tstop}
.control
run
* from VIN = 0.4 V on
meas tran t04 when v(vin)=0.4 rise=1
meas tran g_max max v(xdut.g1) from=$&t04 to=40u
meas tran g2_max max v(xdut.g2) from=$&t04 to=40u
let gb1 = v(vin)-v(xdut.g1b)
let gb2 = v(vin)-v(xdut.g2b)
let gh1 = v(xdut.g1h)-v(vout)
let gh2 = v(xdut.g2h)-v(vout)
meas tran gb1_max max gb1 from=$&t04 to=40u
meas tran gb2_max max gb2 from=$&t04 to=40u
meas tran gh1_max max gh1 from=$&t04 to=40u
meas tran gh2_max max gh2 from=$&t04 to=40u
let iin = -i(vsrc)
meas tran iin_peak max iin from=$&t04 to=40u
meas tran iin_end avg iin from=20u to=40u
meas tran vout_end avg v(vout) from=20u to=40u
echo "ibias_open: gate swings past their off level (V), input current (A), output (V)"
print g_max g2_max gb1_max gb2_max gh1_max gh2_max iin_peak iin_end vout_end
.endc
.end
