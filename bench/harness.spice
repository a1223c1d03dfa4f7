* =============================================================================
* harness.spice  --  supply, pins, loads and trim search around argbiasdac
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

xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac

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

* -----------------------------------------------------------------------------
* Trim search at 27 C
* -----------------------------------------------------------------------------
* The tester's own procedure: full scale on IOUTA is read for each of the 16
* codes, and the code nearest 6.35 uA is kept. Each reset reloads the corner's
* temperature, so 27 C is set again after it.

.control
set num_threads=1
op
let corner_temp = v(temperature)
let supply = v(VDD)
set tcorner = "$&corner_temp"
set vsup = "$&supply"

set code = 0
set best_error = 1
set trim_code = 8
while $code < 16
  alterparam trim_code = $code
  reset
  option temp = 27
  op
  let error = abs(-i(vloada) - 6.35e-6)
  if error < $best_error
    set best_error = "$&error"
    set trim_code = $code
  end
  let next = $code + 1
  set code = "$&next"
end

alterparam trim_code = $trim_code
reset
option temp = $tcorner
echo "trim code $trim_code chosen at 27 C"
.endc
