* ransc_hold: while the lockout holds the phases, each flying capacitor's top plate is kept at the
* input by a PMOS of its own, so that a falling input takes CT down through a channel and not
* through S1's drain junction (doc/failures/89). Off while the converter runs: gate kg at VIN.
* Order: at the hold, HOLDK (the non-overlap generator's hold) rises at once and kg falls through a
* long NMOS into 54 fF, after the drivers have taken S3 and S4 off (the slowest, at fast and 0.29 V,
* about 55 ns); both slow down as the input falls. At the release kg rises first and HOLDK falls
* only once kg is up, so the first phase finds the keepers off.
.subckt ransc_hold VIN VSS HOLD CTA CTB HOLDK
XMBP hb   HOLD VIN VIN sg13_lv_pmos w=0.15u l=0.13u  ; hb: HOLD inverted, fast both ways
XMBN hb   HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMHP kg   HOLD VIN VIN sg13_lv_pmos w=0.3u l=0.13u   ; kg rise: the keepers off within a few ns of the release
XMHN kg   HOLD VSS VSS sg13_lv_nmos w=0.15u l=8u     ; kg fall: long, its current falls with the input as the drivers' does
XCK  kg   VSS  cap_cmim w=6u l=6u                    ; 54 fF: a MIM holds its value at any level, where a MOS gate at 0.3 V would not
XMKA CTA  kg   VIN VIN sg13_lv_pmos w=0.5u l=0.13u   ; keeper A: gate at VSS while held, so VSG = VIN + (CT - VIN)
XMKB CTB  kg   VIN VIN sg13_lv_pmos w=0.5u l=0.13u   ; keeper B, as A
* HOLDK = not (hb and kg): high while HOLD is or while the keepers are on
XMNP1 HOLDK hb VIN VIN sg13_lv_pmos w=0.15u l=0.13u
XMNP2 HOLDK kg VIN VIN sg13_lv_pmos w=0.15u l=0.13u
XMNN1 HOLDK hb nk  VSS sg13_lv_nmos w=0.15u l=0.13u
XMNN2 nk    kg VSS VSS sg13_lv_nmos w=0.15u l=8u     ; long: HOLDK falls some ns after kg is past half the input, and the first phase later still
.ends ransc_hold
