* argbiasdac pad current against branch current
* =============================================================================
* testmode.sp  --  pad against pin at full scale, branches A, B and C
* =============================================================================
* Each branch is read at its own pin in normal mode, then at the pad in test
* mode with SEL 00, 01 and 10, while the other pins stay on their receiver
* loads. SEL 11 puts no branch on the pad, and its reading is the pad's own
* leakage, printed for information.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP argbiasdac
.include trim_search.spice

.control
* -----------------------------------------------------------------------------
* Normal mode
* -----------------------------------------------------------------------------
* Normal mode and every select are separate power-ups, so that no run has the
* pad switched under it.

save vloada#branch vloadb#branch vloadc#branch
tran 1u 30u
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
* Test mode, SEL 00 (A), 01 (B), 10 (C) and 11 (none)
* -----------------------------------------------------------------------------

alterparam test_level = 1
foreach select 0 1 2 3
  alterparam sel_level = $select
  reset
  save vtester#branch
  tran 1u 30u
  let pad_current = -i(vtester)
  meas tran pad_reading find pad_current at=29.9e-6
  set pad_$select = "$&pad_reading"
end

* -----------------------------------------------------------------------------
* Worst branch
* -----------------------------------------------------------------------------

if $pin_a < 2e-6 or $pin_b < 2e-6 or $pin_c < 2e-6
  echo "Error: a branch is under 2 uA, so the circuit is dead"
else
  let pad_match_a_pct = 100 * abs($pad_0 - $pin_a) / $pin_a
  let pad_match_b_pct = 100 * abs($pad_1 - $pin_b) / $pin_b
  let pad_match_c_pct = 100 * abs($pad_2 - $pin_c) / $pin_c
  let pad_match_pct = pad_match_a_pct
  if pad_match_b_pct > pad_match_pct
    let pad_match_pct = pad_match_b_pct
  end
  if pad_match_c_pct > pad_match_pct
    let pad_match_pct = pad_match_c_pct
  end
  let pad_idle_na = 1e9 * $pad_3
  print pad_match_pct pad_match_a_pct pad_match_b_pct pad_match_c_pct pad_idle_na
end
.endc

.end
