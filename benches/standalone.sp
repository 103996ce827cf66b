* RANSC on its own in plain ngspice: one instance, the kit's typical corner
* Run from the project's root once the core is drawn and extracted (make standalone does all three):
*   make layout && signoff extract signoff/ransc_power.toml ransc_power
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b benches/standalone.sp
* The start-up file in that folder (the kit's .spiceinit) loads the PSP and resistor models (osdi) and
* puts the kit's model folder on the source path, where the corner libraries below are found.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
* the clock path as schematics, the power core as extracted from its layout, the top cell's wiring
.include ../cells/ransc_bias.spice
.include ../cells/ransc_ring.spice
.include ../cells/ransc_uvlo.spice
.include ../cells/ransc_nov.spice
.include ../cells/ransc_drv.spice
.include ../cells/ransc_duty.spice
.include ../cells/ransc_hold.spice
.include ../build/extracted/ransc_power.spice
.include ../cells/ransc.spice
* input 1.2 V ramped in 5 us through 10 Ohm; 50 nA into IBIAS from the input once it is up
VSRC vsrc 0 pwl(0 0 5u 1.2)
RSRC vsrc vin 10
BIB vin ibias i=50n*min(1, max(0, v(vin)/0.8))
* trim code 4 (100): the typical process's code in benches/trim_codes.csv; tie each pin, never float it
RT2 trim2 vin 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
*    VIN VSS VOUT IBIAS TRIM2 TRIM1 TRIM0
XDUT vin 0   vout ibias trim2 trim1 trim0 ransc
* the load: 5 uA from a resistor at the output's level (about 0.57 V), and 10 pF
RLOAD vout 0 114k
CLOAD vout 0 10p
.option num_threads=1 method=gear reltol=1e-4
.save v(vin) v(vout) i(vsrc)
.tran 2n 60u
.control
run
meas tran vout_v avg v(vout) from=40u to=60u
meas tran vout_pp_v pp v(vout) from=40u to=60u
meas tran iin_a avg i(vsrc) from=40u to=60u
let iload_a = vout_v/114e3
let efficiency_pct = 100*vout_v*iload_a/(-iin_a*1.2)
print vout_v vout_pp_v iload_a efficiency_pct
.endc
.end
