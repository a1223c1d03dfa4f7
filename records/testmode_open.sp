* argbiasdac pad current against branch current, other pins open
* =============================================================================
* testmode_open.sp  --  pad against pin at full scale, other pins open
* =============================================================================
* As the testmode bench, but in test mode the two unselected branches' pins
* have no receiver load. Their load resistors are raised to 1 Tohm, the same
* as the rshunt that every node already has to ground, so each pin floats to
* wherever its branch and the mux's leakage take it.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include ../bench/trim_search.spice

.control
* -----------------------------------------------------------------------------
* Normal mode, every pin on its load
* -----------------------------------------------------------------------------

save vloada#branch vloadb#branch vloadc#branch
tran 0.1u 30u
let pin_a_current = -i(vloada)
let pin_b_current = -i(vloadb)
let pin_c_current = -i(vloadc)
meas tran pin_a find pin_a_current at=29.9e-6
meas tran pin_b find pin_b_current at=29.9e-6
meas tran pin_c find pin_c_current at=29.9e-6
set pin_a = "$&pin_a"
set pin_b = "$&pin_b"
set pin_c = "$&pin_c"

* -----------------------------------------------------------------------------
* Test mode with A, B and C in turn, the other two pins open
* -----------------------------------------------------------------------------
* reset puts every load back to 1 kohm, so each run opens its two pins after
* its own reset.

alterparam test_level = 1

alterparam sel_level = 0
reset
alter rloadb = 1e12
alter rloadc = 1e12
save vtester#branch IOUTB IOUTC
tran 0.1u 30u
let pad_current = -i(vtester)
meas tran pad_a find pad_current at=29.9e-6
meas tran open_b find v(IOUTB) at=29.9e-6
meas tran open_c find v(IOUTC) at=29.9e-6
set pad_a = "$&pad_a"
set open_b_sel_a = "$&open_b"
set open_c_sel_a = "$&open_c"

alterparam sel_level = 1
reset
alter rloada = 1e12
alter rloadc = 1e12
save vtester#branch IOUTA IOUTC
tran 0.1u 30u
let pad_current = -i(vtester)
meas tran pad_b find pad_current at=29.9e-6
meas tran open_a find v(IOUTA) at=29.9e-6
meas tran open_c find v(IOUTC) at=29.9e-6
set pad_b = "$&pad_b"
set open_a_sel_b = "$&open_a"
set open_c_sel_b = "$&open_c"

alterparam sel_level = 2
reset
alter rloada = 1e12
alter rloadb = 1e12
save vtester#branch IOUTA IOUTB
tran 0.1u 30u
let pad_current = -i(vtester)
meas tran pad_c find pad_current at=29.9e-6
meas tran open_a find v(IOUTA) at=29.9e-6
meas tran open_b find v(IOUTB) at=29.9e-6
set pad_c = "$&pad_c"
set open_a_sel_c = "$&open_a"
set open_b_sel_c = "$&open_b"

* -----------------------------------------------------------------------------
* Worst branch
* -----------------------------------------------------------------------------

if $pin_a < 2e-6 or $pin_b < 2e-6 or $pin_c < 2e-6
  echo "Error: a branch is under 2 uA, so the circuit is dead"
else
  let pad_match_a_pct = 100 * abs($pad_a - $pin_a) / $pin_a
  let pad_match_b_pct = 100 * abs($pad_b - $pin_b) / $pin_b
  let pad_match_c_pct = 100 * abs($pad_c - $pin_c) / $pin_c
  let pad_match_pct = pad_match_a_pct
  if pad_match_b_pct > pad_match_pct
    let pad_match_pct = pad_match_b_pct
  end
  if pad_match_c_pct > pad_match_pct
    let pad_match_pct = pad_match_c_pct
  end
  let pad_error_a_na = 1e9 * ($pad_a - $pin_a)
  let pad_error_b_na = 1e9 * ($pad_b - $pin_b)
  let pad_error_c_na = 1e9 * ($pad_c - $pin_c)
  print pad_match_pct pad_error_a_na pad_error_b_na pad_error_c_na
  let open_b_sel_a_v = $open_b_sel_a
  let open_c_sel_a_v = $open_c_sel_a
  let open_a_sel_b_v = $open_a_sel_b
  let open_c_sel_b_v = $open_c_sel_b
  let open_a_sel_c_v = $open_a_sel_c
  let open_b_sel_c_v = $open_b_sel_c
  print open_b_sel_a_v open_c_sel_a_v open_a_sel_b_v open_c_sel_b_v open_a_sel_c_v open_b_sel_c_v
end
.endc

.end
