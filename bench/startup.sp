* argbiasdac output settling after power-up
* =============================================================================
* startup.sp  --  settling after a 10 us supply ramp, codes 127 and 1
* =============================================================================
* Each final value is an operating point at the corner. The ramp then starts
* from a dead circuit (VDD at 0 V), and settle_us is the later of the two codes.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
op
let final = -i(vloada)
set final_full = "$&final"

alter ecode1 gain = 0
alter ecode2 gain = 0
alter ecode3 gain = 0
alter ecode4 gain = 0
alter ecode5 gain = 0
alter ecode6 gain = 0
op
let final = -i(vloada)
set final_one = "$&final"

if $final_full < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
end

* code 1 from power-up
alter @vsupply[dc] = 0
alter @vsupply[pwl] = [ 0 0 10u $vsup ]
tran 20n 30u
let current = -i(vloada)
let threshold = 0.9 * $final_one
meas tran reach_one when current=$&threshold rise=last
let settle_one = reach_one - 10e-6
set settle_one = "$&settle_one"

* code 127 from power-up
alter ecode1 gain = 1
alter ecode2 gain = 1
alter ecode3 gain = 1
alter ecode4 gain = 1
alter ecode5 gain = 1
alter ecode6 gain = 1
tran 20n 30u
let current = -i(vloada)
let threshold = 0.9 * $final_full
meas tran reach_full when current=$&threshold rise=last
let settle_full = reach_full - 10e-6

* an output already settled before the ramp's end counts as 0 us
let settle_us = 0
if settle_full > settle_us
  let settle_us = settle_full
end
if $settle_one > settle_us
  let settle_us = $settle_one
end
let settle_us = settle_us * 1e6
print settle_us
.endc

.end
