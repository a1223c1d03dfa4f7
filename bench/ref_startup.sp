* argbiasdac reference start-up on a slow supply ramp
* =============================================================================
* ref_startup.sp  --  reference start-up on a 1 ms supply ramp
* =============================================================================

.include harness.spice
.include static_pins.spice

* whole circuit, with meters in the reference's two output lines
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN reference_cb load_cb reference_dac load_dac
+ VSUM VSUM argbiasdac_core
vmeter_dac load_dac reference_dac 0
vmeter_cb  load_cb  reference_cb  0

.control
set num_threads=1

* supply 0 to 1.32 V in 1 ms at every corner, then held; logic pins follow it
* Steps of 2 us stopped the slow run where the circuit wakes, near 0.61 ms
* (design failures, 4.16), so the ramp is taken in steps of 0.5 us.
alter @vsupply[dc] = 0
alter @vsupply[pwl] = [ 0 0 1m 1.32 1.1m 1.32 ]
save VDD vmeter_dac#branch
tran 0.5u 1.1m

let current = i(vmeter_dac) / 2
meas tran final_current avg current from=1.09m to=1.1m

* Both measures start from a value that no real crossing gives, because a
* failed meas keeps whatever the vector held before.
let crossing_time = -1
let crossing_supply = -1
let threshold = 0.9 * final_current
meas tran crossing_time when current=threshold rise=1
meas tran crossing_supply find v(VDD) when current=threshold rise=1

if final_current < 1e-7
  echo "Error: reference current under 0.1 uA at the end of the run, so it never started"
else
  if crossing_time < 0 or crossing_time > 1m
    echo "Error: reference never reached 90% of its final current on the ramp"
  else
    let von_v = crossing_supply
    print von_v
  end
end
.endc

.end
