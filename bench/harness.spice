* =============================================================================
* harness.spice  --  supply, pins, loads and trim search around argbiasdac
* =============================================================================

.include ../spice/argbiasdac.spice

* supply
vsupply VDD 0 {vdd}

* logic pins, each a gate on VDD behind 10 kohm (gain 1 is a logic 1)
etrim0 trim0_drive 0 VDD 0 0
etrim1 trim1_drive 0 VDD 0 0
etrim2 trim2_drive 0 VDD 0 0
etrim3 trim3_drive 0 VDD 0 1
rtrim0 trim0_drive TRIM0 10k
rtrim1 trim1_drive TRIM1 10k
rtrim2 trim2_drive TRIM2 10k
rtrim3 trim3_drive TRIM3 10k

ecode0 code0_drive 0 VDD 0 1
ecode1 code1_drive 0 VDD 0 1
ecode2 code2_drive 0 VDD 0 1
ecode3 code3_drive 0 VDD 0 1
ecode4 code4_drive 0 VDD 0 1
ecode5 code5_drive 0 VDD 0 1
ecode6 code6_drive 0 VDD 0 1
rcode0 code0_drive CODE0 10k
rcode1 code1_drive CODE1 10k
rcode2 code2_drive CODE2 10k
rcode3 code3_drive CODE3 10k
rcode4 code4_drive CODE4 10k
rcode5 code5_drive CODE5 10k
rcode6 code6_drive CODE6 10k

etest test_drive 0 VDD 0 0
esel  sel_drive  0 VDD 0 0
rtest test_drive TEST 10k
rsel  sel_drive  SEL  10k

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
* codes, and the code nearest 6.35 uA is kept.

.control
set num_threads=1
op
let corner_temp = v(temperature)
let supply = v(VDD)
set tcorner = "$&corner_temp"
set vsup = "$&supply"

option temp=27
set code = 0
set best_error = 1
set trim_code = 8
while $code < 16
  let bit0 = floor($code / 1) % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  alter etrim0 gain = bit0
  alter etrim1 gain = bit1
  alter etrim2 gain = bit2
  alter etrim3 gain = bit3
  op
  let error = abs(-i(vloada) - 6.35e-6)
  if error < $best_error
    set best_error = "$&error"
    set trim_code = $code
  end
  let next = $code + 1
  set code = "$&next"
end

let bit0 = floor($trim_code / 1) % 2
let bit1 = floor($trim_code / 2) % 2
let bit2 = floor($trim_code / 4) % 2
let bit3 = floor($trim_code / 8) % 2
alter etrim0 gain = bit0
alter etrim1 gain = bit1
alter etrim2 gain = bit2
alter etrim3 gain = bit3
option temp = $tcorner
echo "trim code $trim_code chosen at 27 C"
.endc
