* RANSC core bench: the drawn power core alone, its gates from a bench source through 1 kOhm
* Figure: vout_ratio, mean VOUT over VIN/2 over whole settled periods (20-40 us); not
* printed unless the two 10-period means agree within 0.5%.
.param tramp=1u tstop=40.0025u iload=5u
* the clock: period and dead time (the model bench runs this deck at the clock path's own)
.param period=1u tdead=40n
VSRC vsrc 0 pwl(0 0 {tramp} {vdd})
RSRC vsrc vin 10
* the input's decoupling, as in the top cell (cells/ransc.spice)
XCDEC1 vin 0 cap_cmim w=75u l=75u
XCDEC2 vin 0 cap_cmim w=75u l=75u
* phases: 5 ns edges, {tdead} between half-swing crossings (1 MHz: 460 ns high)
VP1 p1 0 pulse(0 1 0 5n 5n {period/2-tdead-5n} {period})
VP2 p2 0 pulse(0 1 {period/2} 5n 5n {period/2-tdead-5n} {period})
* full swing 0..VIN on G and VIN..0 on GB; GH swings VOUT..VIN (its driver sits on VOUT)
BG1  s1  0 v=v(vin)*v(p1)
BG1B s1b 0 v=v(vin)*(1-v(p1))
BG1H s1h 0 v=v(vout)+(v(vin)-v(vout))*v(p1)
BG2  s2  0 v=v(vin)*v(p2)
BG2B s2b 0 v=v(vin)*(1-v(p2))
BG2H s2h 0 v=v(vout)+(v(vin)-v(vout))*v(p2)
RG1  s1  g1  1k
RG1B s1b g1b 1k
RG1H s1h g1h 1k
RG2  s2  g2  1k
RG2B s2b g2b 1k
RG2H s2h g2h 1k
XDUT vin 0 vout g1 g1b g1h g2 g2b g2h cta ctb ransc_power
* load: NMOS mirror sink, 5 uA (saturated above 0.3 V), plus 10 pF; reference from a bench rail
VAUX aux 0 1.2
IREF aux nref {iload}
XMLD nref nref 0 0 sg13_lv_nmos w=2u l=2u
XMLO sink nref 0 0 sg13_lv_nmos w=2u l=2u
VSINK vout sink 0
CLOAD vout 0 10p
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(vout) i(vsink) i(vsrc) v(p1)
.tran 2n {tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata core.txt v(vin) v(vout) i(vsrc) i(vsink) v(p1)
meas tran vout_a avg v(vout) from=20.0025u to=30.0025u
meas tran vout_b avg v(vout) from=30.0025u to=40.0025u
meas tran vin_b avg v(vin) from=30.0025u to=40.0025u
meas tran iload_b avg i(vsink) from=30.0025u to=40.0025u
let vout_ratio = vout_b/(vin_b/2)
let iload_ua = iload_b*1e6
if abs(vout_b - vout_a) < 0.005*vout_b
  print vout_ratio
  print iload_ua
else
  echo "core: VOUT has not settled: means $&vout_a and $&vout_b over 20-30 and 30-40 us"
end
.endc
.end
