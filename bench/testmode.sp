* argbiasdac pad current against branch current
* =============================================================================
* testmode.sp  --  pad against pin at full scale, branches A, B and C
* =============================================================================
* Every reading is taken in test mode, one power-up for each select, so that
* no run has the pad switched under it. With SEL 11 no branch is on the pad:
* every branch is read at its own pin, on its receiver load, and the pad
* carries its own leakage, printed for information. With SEL 00, 01 and 10
* the selected branch is read at the pad, while the other two stay on their
* pins.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
alterparam test_level = 1

* -----------------------------------------------------------------------------
* SEL 11, every branch at its pin
* -----------------------------------------------------------------------------

alterparam sel_level = 3
reset
save vloada#branch vloadb#branch vloadc#branch vtester#branch
tran 1u 30u
let pin_a_current = -i(vloada)
let pin_b_current = -i(vloadb)
let pin_c_current = -i(vloadc)
let pad_current = -i(vtester)
meas tran pin_a find pin_a_current at=29.9e-6
meas tran pin_b find pin_b_current at=29.9e-6
meas tran pin_c find pin_c_current at=29.9e-6
meas tran pad_idle find pad_current at=29.9e-6
set pin_a = "$&pin_a"
set pin_b = "$&pin_b"
set pin_c = "$&pin_c"
set pad_idle = "$&pad_idle"

* -----------------------------------------------------------------------------
* SEL 00 (A), 01 (B) and 10 (C) at the pad
* -----------------------------------------------------------------------------

foreach select 0 1 2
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
  let pad_idle_na = 1e9 * $pad_idle
  print pad_match_pct pad_match_a_pct pad_match_b_pct pad_match_c_pct pad_idle_na
end
.endc

.end
