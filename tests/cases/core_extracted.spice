* a made-up extracted core for tests/test_model_fit.py: two flying units a branch, two
* reservoir units, wiring capacitors on the plates; not the drawn core
.subckt ransc_power VIN VSS VOUT G1 G1B G1H G2 G2B G2H
X0 cta cba cap_cmim l=60u w=60u
X1 cta cba cap_cmim l=60u w=60u
X2 ctb cbb cap_cmim l=60u w=60u
X3 ctb cbb cap_cmim l=60u w=60u
X4 VOUT VSS cap_cmim l=75u w=75u
X5 VOUT VSS cap_cmim w=75u l=75u ; a comment after the device
X6 cta G1B VIN VIN sg13_lv_pmos w=3u l=0.13u
Cw0 VSS cba 150f
Cw1 VSS cbb 1.5e-13
Cw2 cta cba 10f
Cw3 VSS cta 50f
Cw4 ctb VIN 60f
Cw5 VOUT VSS 100f
Cw6 G1 G2 1f
.ends ransc_power
