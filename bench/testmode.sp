* argbiasdac pad current against branch current
* =============================================================================
* testmode.sp  --  pad against pin at full scale, both branches
* =============================================================================
* Each branch is read at its own pin in normal mode, then at the pad in test
* mode with the other pin on its receiver load.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP argbiasdac
.include trim_search.spice

.control
* Normal mode, test mode with A and test mode with B, each from power-up, so
* that no run has the pad switched under it.
save vloada#branch vloadb#branch vtester#branch
tran 1u 30u
let pin_a_current = -i(vloada)
let pin_b_current = -i(vloadb)
meas tran pin_a find pin_a_current at=29.9e-6
meas tran pin_b find pin_b_current at=29.9e-6
set pin_a = "$&pin_a"
set pin_b = "$&pin_b"

alterparam test_level = 1
reset
save vtester#branch
tran 1u 30u
let pad_current = -i(vtester)
meas tran pad_a find pad_current at=29.9e-6
set pad_a = "$&pad_a"

alterparam sel_level = 1
reset
save vtester#branch
tran 1u 30u
let pad_current = -i(vtester)
meas tran pad_b find pad_current at=29.9e-6

if $pin_a < 2e-6 or $pin_b < 2e-6
  echo "Error: a branch is under 2 uA, so the circuit is dead"
else
  let match_a = 100 * abs($pad_a - $pin_a) / $pin_a
  let match_b = 100 * abs(pad_b - $pin_b) / $pin_b
  let pad_match_pct = match_a
  if match_b > match_a
    let pad_match_pct = match_b
  end
  print pad_match_pct
end
.endc

.end
