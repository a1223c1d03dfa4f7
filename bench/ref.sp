* argbiasdac reference current and trim
* =============================================================================
* ref.sp  --  reference current over the trim codes at 27 C
* =============================================================================
* The reference runs inside the whole circuit, so its outputs see their real
* loads. The reference current is half the current in IREF_DAC.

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

* -----------------------------------------------------------------------------
* Trim search at 27 C
* -----------------------------------------------------------------------------
* The 16 codes follow each other in one transient, 10 us apart after
* power-up, and each is read at the end of its window.

option temp = 27
let window = 10e-6
let edge = 20e-9
let points = vector(64)
let code = 0
while code < 16
  let points[4 * code] = 10e-6 + code * window
  let points[4 * code + 1] = code
  let points[4 * code + 2] = 20e-6 + code * window - edge
  let points[4 * code + 3] = code
  let code = code + 1
end
alter vtrim_select dc = 0
alter @vtrim_select[pwl] = points
save vmeter_dac#branch
tran 1u 170u

let current = i(vmeter_dac) / 2
let window = 10e-6
let best = -1
let best_error = 1
let best_current = 0
let default_current = 0
let code = 0
while code < 16
  let read_at = 20e-6 + code * window - 0.1e-6
  meas tran reading find current at=$&read_at
  echo "code $&code: $&reading A"
  if code = 8
    let default_current = reading
  end
  let error = abs(reading - 1e-6)
  if error < best_error
    let best_error = error
    let best = code
    let best_current = reading
  end
  let code = code + 1
end
set best_code = "$&best"
set best_current = "$&best_current"
set default_current = "$&default_current"

* -----------------------------------------------------------------------------
* Corner temperature at the chosen code
* -----------------------------------------------------------------------------
* The reset restores the corner's own temperature.

alterparam trim_code = $best_code
reset
save vmeter_dac#branch
tran 1u 40u
let current = i(vmeter_dac) / 2
meas tran corner_current find current at=39.9e-6
echo "trim code $best_code at the corner: $&corner_current A"

* figures, withheld when the reference is dead
if $default_current < 1e-7
  echo "Error: reference current under 0.1 uA at code 8, so it is dead"
else
  let iref_default_ua = $default_current * 1e6
  let iref_trimmed_ua = $best_current * 1e6
  let trim_code = $best_code
  print iref_default_ua iref_trimmed_ua trim_code
end
.endc

.end
