* argbiasdac pad current against branch current
* =============================================================================
* testmode.sp  --  pad against pin at full scale, both branches
* =============================================================================
* Each branch is read at its own pin in normal mode, then at the pad in test
* mode with the other pin on its receiver load.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
op
let pin_a = -i(vloada)
let pin_b = -i(vloadb)
set pin_a = "$&pin_a"
set pin_b = "$&pin_b"

alter etest gain = 1
op
let pad_a = -i(vtester)
set pad_a = "$&pad_a"

alter esel gain = 1
op
let pad_b = -i(vtester)

if $pin_a < 2e-6
  echo "Error: branch A under 2 uA, so the circuit is dead"
end
if $pin_b < 2e-6
  echo "Error: branch B under 2 uA, so the circuit is dead"
end

let match_a = 100 * abs($pad_a - $pin_a) / $pin_a
let match_b = 100 * abs(pad_b - $pin_b) / $pin_b
let pad_match_pct = match_a
if match_b > match_a
  let pad_match_pct = match_b
end
print pad_match_pct
.endc

.end
