* argbiasdac reference drift over temperature at the 27 C trim code
* =============================================================================
* ref_drift.sp  --  reference current from -20 to 85 C, trimmed at 27 C
* =============================================================================
* The trim code is chosen at 27 C exactly as the ref bench chooses it, the
* code nearest 1 uA of reference current. The circuit then powers up again
* from a dead supply at each temperature with that code.

.include ../bench/harness.spice
.include ../bench/static_pins.spice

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
tran 0.1u 170u

let current = i(vmeter_dac) / 2
let window = 10e-6
let best = -1
let best_error = 1
let code = 0
while code < 16
  let read_at = 20e-6 + code * window - 0.1e-6
  meas tran reading find current at=$&read_at
  let error = abs(reading - 1e-6)
  if error < best_error
    let best_error = error
    let best = code
  end
  let code = code + 1
end
set best_code = "$&best"

* -----------------------------------------------------------------------------
* Temperatures at the chosen code
* -----------------------------------------------------------------------------
* A reset reloads the corner's temperature, so the temperature is set after
* it. Each reading starts from a dead circuit.

echo "temp current" > drift.txt
set slot = 0
foreach temperature -20 0 27 50 85
  alterparam trim_code = $best_code
  reset
  option temp = $temperature
  save vmeter_dac#branch
  tran 0.1u 40u
  let current = i(vmeter_dac) / 2
  let reading = -1
  meas tran reading find current at=39.9e-6
  set reading_$slot = "$&reading"
  echo "$temperature $&reading" >> drift.txt
  let next = $slot + 1
  set slot = "$&next"
end

* Vectors made inside the loop stay in the plot of their own transient, so
* the readings are carried in variables and gathered here.
let readings = vector(5)
let readings[0] = $reading_0
let readings[1] = $reading_1
let readings[2] = $reading_2
let readings[3] = $reading_3
let readings[4] = $reading_4

* figures, withheld when the reference is dead at any temperature
let least = vecmin(readings)
let most = vecmax(readings)
if least < 1e-7
  echo "Error: reference current under 0.1 uA at some temperature, so it is dead"
else
  let iref_t_m20_ua = readings[0] * 1e6
  let iref_t_0_ua = readings[1] * 1e6
  let iref_t_27_ua = readings[2] * 1e6
  let iref_t_50_ua = readings[3] * 1e6
  let iref_t_85_ua = readings[4] * 1e6
  let drift_ppm_k = 1e6 * (most - least) / (readings[2] * 105)
  let drift_range_pct = 100 * (most - least) / readings[2]
  let change_cold_pct = 100 * (readings[0] / readings[2] - 1)
  let change_hot_pct = 100 * (readings[4] / readings[2] - 1)
  let trim_code = $best_code
  print iref_t_m20_ua iref_t_0_ua iref_t_27_ua iref_t_50_ua iref_t_85_ua
  print drift_ppm_k drift_range_pct change_cold_pct change_hot_pct trim_code
end
.endc

.end
