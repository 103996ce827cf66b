* RANSC ring-only deck of the trim search: bias + ring + its load, from an input ramp
.param trim_code=4
VSRC vsrc 0 pwl(0 0 1u {vdd})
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
* the ring's load: the non-overlap generator itself, on CK and on the bias nodes, and the
* drivers whose gates the ring's duty loop reads (their OUTH rail on VSS: no power stage here)
XUVLO vin 0 ibias vn vp hold ransc_uvlo
XNOV vin 0 ibias vpfixed ck hold p1 p2 ransc_nov
XDRV1 vin 0 0 p1 g1 g1b g1h ransc_drv
XDRV2 vin 0 0 p2 g2 g2b g2h ransc_drv
* the input's decoupling, as in the top cell (cells/ransc.spice)
XCDEC1 vin 0 cap_cmim w=75u l=75u
XCDEC2 vin 0 cap_cmim w=75u l=75u
* the clock's duty loop, last as in the top cell, so the blocks above keep their mismatch draws
XDUTY vin 0 vn vp hold g1 g1b g2 g2b vc ransc_duty
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(ck)
.tran 2n 60u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata ring.txt v(vin) v(ck)
.endc
.end
