* RANSC trim pin: the bias cell's starving current against the voltage on TRIM2 (code 0 to 4)
VIN vin 0 {vdd}
IB vin ibias 50n
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
XB vin 0 ibias trim2 trim1 trim0 vn vp vpfixed ransc_bias
* one ring unit on VP as the probe of the starving current, its drain held mid-rail
VPR vin pr 0
XP pp vp pr vin sg13_lv_pmos w=0.3u l=4u
VPD pp 0 {vdd/2}
.option num_threads=1
.dc VT2 0 {vdd} 0.01
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata trim_pin.txt v(trim2) i(vpr)
.endc
.end
