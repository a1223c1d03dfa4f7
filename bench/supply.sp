* argbiasdac full scale against supply
* =============================================================================
* supply.sp  --  full-scale change over the supply range
* =============================================================================
* The supply is stepped from 1.08 to 1.32 V at the corner's process and
* temperature, each level held 10 us. Logic pins are gates on VDD, so a
* logic 1 follows it.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
* power-up to 1.08 V, then 1.08 to 1.32 V in steps of 30 mV
let points = vector(36)
let level = 0
while level < 9
  let points[4 * level] = 20e-6 + level * 10e-6
  let points[4 * level + 1] = 1.08 + 0.03 * level
  let points[4 * level + 2] = 29e-6 + level * 10e-6
  let points[4 * level + 3] = 1.08 + 0.03 * level
  let level = level + 1
end
let points[0] = 10e-6
alter @vsupply[pwl] = points
save vloada#branch
tran 1u 110u

let current = -i(vloada)
let fs_high = 0
let fs_low = 1
let level = 0
while level < 9
  let read_at = 29e-6 + level * 10e-6
  meas tran reading find current at=$&read_at
  if reading > fs_high
    let fs_high = reading
  end
  if reading < fs_low
    let fs_low = reading
  end
  let level = level + 1
end

if fs_low < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let fs_change_pct = 100 * (fs_high - fs_low) / fs_low
  print fs_change_pct
end
.endc

.end
