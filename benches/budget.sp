* RANSC no-load budget: the whole converter with no load, each block fed through its own 0 V source
.param trim_code=4
VSRC vsrc 0 pwl(0 0 5u {vdd})
RSRC vsrc vin 10
BIB vin ibias i=50n*min(1, max(0, v(vin)/0.8))
BT2 t2 0 v=v(vin)*floor(trim_code/4)
BT1 t1 0 v=v(vin)*floor((trim_code-4*floor(trim_code/4))/2)
BT0 t0 0 v=v(vin)*(trim_code-2*floor(trim_code/2))
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k
* the top cell's wiring (cells/ransc.spice), with a 0 V source in each block's supply
VIBIAS vin vbias 0
VIRING vin vring 0
VINOV  vin vnov 0
VIUVLO vin vuvlo 0
VIDRV1 vin vdrv1 0
VIDRV2 vin vdrv2 0
VIPWR  vin vpwr 0
VIDUTY vin vduty 0
VIHOLD vin vhold 0
XBIAS vbias 0 ibias trim2 trim1 trim0 vn vp vpfixed ransc_bias
XRING vring 0 vn vp vc ck ransc_ring
XUVLO vuvlo 0 ibias vn vp hold ransc_uvlo
XNOV  vnov 0 ibias vpfixed ck holdk p1 p2 ransc_nov
XDRV1 vdrv1 0 vout p1 g1 g1b g1h ransc_drv
XDRV2 vdrv2 0 vout p2 g2 g2b g2h ransc_drv
XPWR  vpwr 0 vout g1 g1b g1h g2 g2b g2h cta ctb ransc_power
CLOAD vout 0 10p
* the input's decoupling, as in the top cell (cells/ransc.spice)
XCDEC1 vin 0 cap_cmim w=75u l=75u
XCDEC2 vin 0 cap_cmim w=75u l=75u
* the clock's duty loop, last as in the top cell, so the blocks above keep their mismatch draws
XDUTY vduty 0 vn vp hold g1 g1b g2 g2b vc ransc_duty
* the top plates' keepers while held, last as in the top cell
XHOLD vhold 0 hold cta ctb holdk ransc_hold
.option num_threads=1 method=gear reltol=1e-4
.save v(vout) i(vsrc) i(vibias) i(viring) i(vinov) i(viuvlo) i(vidrv1) i(vidrv2) i(vipwr) i(viduty) i(vihold)
.tran 2n 70u
.control
run
meas tran i_total avg i(vsrc) from=40u to=70u
meas tran i_bias avg i(vibias) from=40u to=70u
meas tran i_ring avg i(viring) from=40u to=70u
meas tran i_nov avg i(vinov) from=40u to=70u
meas tran i_uvlo avg i(viuvlo) from=40u to=70u
meas tran i_drv1 avg i(vidrv1) from=40u to=70u
meas tran i_drv2 avg i(vidrv2) from=40u to=70u
meas tran i_power avg i(vipwr) from=40u to=70u
meas tran i_duty avg i(viduty) from=40u to=70u
meas tran i_hold avg i(vihold) from=40u to=70u
meas tran vout_v avg v(vout) from=40u to=70u
echo "budget, nA (mean over 40-70 us, whole converter, no load; bench bias = total less the blocks):"
let i_bench_bias = -i_total-i_bias-i_ring-i_nov-i_uvlo-i_drv1-i_drv2-i_power-i_duty-i_hold
print -i_total*1e9
print i_bench_bias*1e9
print i_bias*1e9
print i_ring*1e9
print i_nov*1e9
print i_uvlo*1e9
print i_drv1*1e9
print i_drv2*1e9
print i_power*1e9
print i_duty*1e9
print i_hold*1e9
print vout_v
.endc
.end
