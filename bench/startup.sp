* argbiasdac output settling after power-up
* =============================================================================
* startup.sp  --  settling after a 10 us supply ramp, codes 127 and 1
* =============================================================================
* Each run starts from a dead circuit (VDD at 0 V), and settle_us is the
* later of codes 1 and 127. The final value is the mean of the last 5 us.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
* code 1, then code 127, each from power-up; the final value is the mean of
* the last 5 us of a 60 us run
alter vcode_select dc = 1
save vloada#branch
tran 20n 60u
let current = -i(vloada)
meas tran final_one avg current from=55u to=60u
let threshold = 0.9 * final_one
meas tran reach_one when current=$&threshold rise=last
let settle_one = reach_one - 10e-6
set settle_one = "$&settle_one"

alter vcode_select dc = 127
tran 20n 60u
let current = -i(vloada)
meas tran final_full avg current from=55u to=60u
let threshold = 0.9 * final_full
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

if final_full < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  print settle_us
end
.endc

.end
