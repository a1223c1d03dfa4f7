* argbiasdac output settling after power-up
* =============================================================================
* startup.sp  --  settling after a 10 us supply ramp, codes 1 and 127
* =============================================================================
* Each code starts from a dead circuit (VDD at 0 V) and is held for 50 us
* after the ramp. The final value is the mean of the last 5 us. The output has
* settled once it stays within 10% of that value, and settle_us is the later
* of the two codes, counted from the end of the ramp.
*
* The receivers hold their pins at 0.6 V from time zero, and until VDD passes
* them each pin's drain junctions conduct into the unpowered supply. The peak
* from time zero is therefore that junction current at code 1, and the loop's
* own peak is read from VDD at 0.7 V on, 0.1 V past the pins, where those
* junctions are reverse biased.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
* The last exit from the 10% band after the ramp is the settling time, and an
* output that never leaves the band after the ramp counts as 0 us.
foreach code 1 127
  alter vcode_select dc = $code
  save vloada#branch VDD
  tran 0.1u 60u
  let current = -i(vloada)
  wrdata startup_{$code}.txt current
  let final = -1
  meas tran final avg current from=55u to=60u
  let peak = -1
  meas tran peak max current from=0 to=60u
  let pins_at = -1
  meas tran pins_at when v(VDD)=0.7 rise=1
  let loop_peak = -1
  meas tran loop_peak max current from=$&pins_at to=60u
  if pins_at < 0 or loop_peak = -1
    echo "Error: VDD never passed the pins at code $code"
  end
  let deviation = abs(current - final)
  let band = 0.1 * final
  let last_out = -1
  meas tran last_out when deviation=$&band cross=last from=10u to=60u
  let settle = 0
  if last_out > 10e-6
    let settle = last_out - 10e-6
  end
  set final_$code = "$&final"
  set peak_$code = "$&peak"
  set loop_peak_$code = "$&loop_peak"
  set settle_$code = "$&settle"
end

let settle_us = $settle_1
if $settle_127 > settle_us
  let settle_us = $settle_127
end
let settle_us = settle_us * 1e6

if $final_127 < 2e-6 or $final_1 <= 0
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let peak_ratio_1 = $peak_1 / $final_1
  let peak_ratio_127 = $peak_127 / $final_127
  let peak_after_pins_1 = $loop_peak_1 / $final_1
  let peak_after_pins_127 = $loop_peak_127 / $final_127
  print settle_us peak_ratio_1 peak_ratio_127 peak_after_pins_1 peak_after_pins_127
end
.endc

.end
