* ransc_drv: switch-gate driver of one phase, one instance per phase
.subckt ransc_drv VIN VSS VOUT IN OUT OUTB OUTH
XM1N OUTB IN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; min W: small load and crowbar on IN
XM1P OUTB IN   VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ; 2x W for the PMOS's lower mobility
XM2N OUT  OUTB VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ; OUT fall, min W
XM2P OUT  OUTB VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ; OUT rise
* OUTH swings VOUT..VIN: its fall hands the gate charge to the output
XM3N OUTH OUTB VOUT VSS sg13_lv_nmos w=0.6u  l=0.13u ; finishes the fall: only VIN - VOUT of drive
XM3Q OUTH OUT  VOUT VIN sg13_lv_pmos w=0.3u  l=0.13u ; fast start of the fall: VSG = OUTH while OUT is low
XM3P OUTH OUTB VIN  VIN sg13_lv_pmos w=0.3u  l=0.13u ; OUTH rise
CWO  OUT  VSS 3f    ; estimate: wire to the core's edge; the straps inside it are extracted
CWOB OUTB VSS 3f    ; estimate: wire to the core's edge
CWOH OUTH VSS 3f    ; estimate: wire to the core's edge
.ends ransc_drv
