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
+ TEST SEL IOUTA IOUTB PAD DUMP reference_cb load_cb reference_dac load_dac
+ VSUM VSUM argbiasdac_core
vmeter_dac load_dac reference_dac 0
vmeter_cb  load_cb  reference_cb  0

.control
set num_threads=1

* corner temperature, kept before the search resets the circuit
op
let corner_temperature = v(temperature)
set tcorner = "$&corner_temperature"

* -----------------------------------------------------------------------------
* Trim search at 27 C
* -----------------------------------------------------------------------------
* Each op runs on an emptied plot list, so a failed op leaves no old current
* to read and the run stops with an error.

set code = 0
set best_code = -1
set best_error = 1
set default_current = 0
while $code < 16
  alterparam trim_code = $code
  reset
  option temp = 27
  destroy all
  op
  let current = i(vmeter_dac) / 2
  echo "code $code: $&current A"
  if $code = 8
    set default_current = "$&current"
  end
  let error = abs(current - 1e-6)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code
    set best_current = "$&current"
  end
  let next = $code + 1
  set code = "$&next"
end

* -----------------------------------------------------------------------------
* Corner temperature at the chosen code
* -----------------------------------------------------------------------------

alterparam trim_code = $best_code
reset
option temp = $tcorner
destroy all
op
let corner_current = i(vmeter_dac) / 2
echo "trim code $best_code at $tcorner C: $&corner_current A"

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
