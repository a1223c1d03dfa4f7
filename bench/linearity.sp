* argbiasdac linearity of the three branches, every code in one transient
* =============================================================================
* linearity.sp  --  DNL and INL over the 128 codes, IOUTA, IOUTB and IOUTC
* =============================================================================
* IOUTA, IOUTB and IOUTC are held at 0.6 V by their receiver loads. After the
* trim search the circuit powers up at full scale, and its state is saved.
* The run's own deck is loaded again with that state as nodesets and the
* supply flat, and the codes step down from full scale in one transient,
* each read 0.1 us before the next step; meas/linearity.tcl fits the
* endpoint line of each branch and judges the worst.
*
* Each code step takes 10 ns. With 20 ns, tt sample 7 of the sign-off draw
* stopped at the step from 64 to 63 with every node voltage NaN, while 2, 5,
* 10 and 50 ns passed it (design failures, 4.7).
*
* A code is held window_us. The worst code-step settling at slow is 4.95 us
* to 0.1 LSB (codestep bench, code 0 to 127, extracted array),
* and 5.2 us adds 0.25 us of margin. A full sweep at 10 us a code is made
* by make linearity-full (--at window_us=10).
*
* Time steps: the power-up keeps the sign-off's reltol of 1e-4 and a step of
* at most 0.1 us, as every supply ramp does. The sweep from the saved state
* runs at reltol 1e-3 and trtol 56 with steps of up to 1 us: over 128 codes
* this reads within 0.001 LSB of reltol 1e-4 (design failures, 6.2) at a
* fifth of the CPU time.

.param window_us = 5.2
.csparam window = {window_us * 1e-6}

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
* -----------------------------------------------------------------------------
* Power-up at full scale, and the saved state
* -----------------------------------------------------------------------------

alterparam code = 127
reset
save vloada#branch vloadb#branch vloadc#branch
tran 1u 30u
let powered_a = -i(vloada)
meas tran powered_fs_a find powered_a at=29.9e-6
set powered = "$&powered_fs_a"
set restart_name = sweep
set restart_params = "code=127 trim_code=$trim_code supply_dc=$vsup"
source $ROOT/bench/restart.spice

* -----------------------------------------------------------------------------
* Code sweep from the saved state
* -----------------------------------------------------------------------------
* Full scale for one window, then one code every window down to 0.

set window = "$&window"
let edge = 10e-9
let points = vector(512)
let step = 0
while step < 128
  let points[4 * step] = step * $window + edge
  let points[4 * step + 1] = 127 - step
  let points[4 * step + 2] = (step + 1) * $window
  let points[4 * step + 3] = 127 - step
  let step = step + 1
end
let points[0] = 0
let stop = 128 * $window
alter vcode_select dc = 127
alter @vcode_select[pwl] = points
option reltol = 1e-3 trtol = 56
save vloada#branch vloadb#branch vloadc#branch
tran 1u $&stop

* -----------------------------------------------------------------------------
* Readings
* -----------------------------------------------------------------------------

let current_a = -i(vloada)
let current_b = -i(vloadb)
let current_c = -i(vloadc)
echo "code current_a current_b current_c" > codes.txt
let step = 0
while step < 128
  let code = 127 - step
  let read_at = (step + 1) * $window - 0.1e-6
  meas tran reading_a find current_a at=$&read_at
  meas tran reading_b find current_b at=$&read_at
  meas tran reading_c find current_c at=$&read_at
  echo "$&code $&reading_a $&reading_b $&reading_c" >> codes.txt
  let step = step + 1
end

* The restarted deck must carry the powered-up circuit, mismatch and trim
* included: full scale in the first window against the end of the
* power-up, in LSB of the power-up's full scale.
let first_read = $window - 0.1e-6
meas tran resumed_fs_a find current_a at=$&first_read
let restart_error_lsb = abs(resumed_fs_a - $powered) * 127 / $powered
print restart_error_lsb
if restart_error_lsb > 0.1
  echo "Error: the restarted deck reads full scale $&restart_error_lsb LSB away from the power-up"
end
.endc

.end
