* =============================================================================
* harness.spice  --  supply, trim pins and loads around argbiasdac
* =============================================================================

.include ../spice/argbiasdac.spice

* supply
vsupply VDD 0 {vdd}

* trim pins, each a gate on VDD behind 10 kohm
.param trim_code = 8
etrim0 trim0_drive 0 VDD 0 {floor(trim_code / 1) % 2}
etrim1 trim1_drive 0 VDD 0 {floor(trim_code / 2) % 2}
etrim2 trim2_drive 0 VDD 0 {floor(trim_code / 4) % 2}
etrim3 trim3_drive 0 VDD 0 {floor(trim_code / 8) % 2}
rtrim0 trim0_drive TRIM0 10k
rtrim1 trim1_drive TRIM1 10k
rtrim2 trim2_drive TRIM2 10k
rtrim3 trim3_drive TRIM3 10k

* integrator side: DUMP tied to VSS, receivers at 0.6 V
vdump DUMP 0 0
vloada loada 0 0.6
vloadb loadb 0 0.6
rloada loada IOUTA 1k
rloadb loadb IOUTB 1k

* tester behind the bond pad
xpad PAD bondpad
xesd_up   VDD PAD 0 diodevdd_2kv
xesd_down VDD PAD 0 diodevss_2kv
cpad PAD 0 0.5p
rtester PAD tester 1k
vtester tester 0 0.6

* corner temperature, read back after the trim search
btemp temperature 0 v=temper
rtemp temperature 0 1k
