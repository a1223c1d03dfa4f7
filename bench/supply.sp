* argbiasdac full scale against supply
* =============================================================================
* supply.sp  --  full-scale change over the supply range
* =============================================================================
* The supply is stepped from 1.08 to 1.32 V at the corner's process and
* temperature. Logic pins are gates on VDD, so a logic 1 follows it.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
set fs_high = 0
set fs_low = 1
foreach level 1.08 1.11 1.14 1.17 1.20 1.23 1.26 1.29 1.32
  alter vsupply dc = $level
  op
  let current = -i(vloada)
  if current > $fs_high
    set fs_high = "$&current"
  end
  if current < $fs_low
    set fs_low = "$&current"
  end
end

if $fs_low < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let fs_change_pct = 100 * ($fs_high - $fs_low) / $fs_low
  print fs_change_pct
end
.endc

.end
