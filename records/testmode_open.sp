* argbiasdac pad current against branch current, other pin open
* =============================================================================
* testmode_open.sp  --  pad against pin at full scale, other pin open
* =============================================================================
* As the testmode bench, but in test mode the unselected branch's pin has no
* receiver load. Its load resistor is raised to 1 Tohm, the same as the
* rshunt that every node already has to ground, so the pin floats to
* wherever the branch and the mux's leakage take it.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP argbiasdac
.include ../bench/trim_search.spice

.control
* normal mode, both pins on their loads
save vloada#branch vloadb#branch vtester#branch
tran 0.1u 30u
let pin_a_current = -i(vloada)
let pin_b_current = -i(vloadb)
meas tran pin_a find pin_a_current at=29.9e-6
meas tran pin_b find pin_b_current at=29.9e-6
set pin_a = "$&pin_a"
set pin_b = "$&pin_b"

* test mode with A, pin B open
alterparam test_level = 1
reset
alter rloadb = 1e12
save vtester#branch IOUTB
tran 0.1u 30u
let pad_current = -i(vtester)
meas tran pad_a find pad_current at=29.9e-6
meas tran open_b find v(IOUTB) at=29.9e-6
set pad_a = "$&pad_a"
set open_b = "$&open_b"

* test mode with B, pin A open
alterparam sel_level = 1
reset
alter rloadb = 1e3
alter rloada = 1e12
save vtester#branch IOUTA
tran 0.1u 30u
let pad_current = -i(vtester)
meas tran pad_b find pad_current at=29.9e-6
meas tran open_a find v(IOUTA) at=29.9e-6

if $pin_a < 2e-6 or $pin_b < 2e-6
  echo "Error: a branch is under 2 uA, so the circuit is dead"
else
  let match_a = 100 * abs($pad_a - $pin_a) / $pin_a
  let match_b = 100 * abs(pad_b - $pin_b) / $pin_b
  let pad_match_pct = match_a
  if match_b > match_a
    let pad_match_pct = match_b
  end
  let pad_error_a_na = 1e9 * ($pad_a - $pin_a)
  let pad_error_b_na = 1e9 * (pad_b - $pin_b)
  let open_pin_a_v = open_a
  let open_pin_b_v = $open_b
  print pad_match_pct pad_error_a_na pad_error_b_na open_pin_a_v open_pin_b_v
end
.endc

.end
