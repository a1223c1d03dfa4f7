* argbiasdac full scale against output voltage
* =============================================================================
* swing.sp  --  full-scale change over an output swing of 0.3 to 0.9 V
* =============================================================================

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include trim_search.spice

.control
* full scale from power-up, then IOUTA from 0.3 to 0.9 V in steps of 50 mV
let points = vector(52)
let level = 0
while level < 13
  let points[4 * level] = 30e-6 + level * 10e-6
  let points[4 * level + 1] = 0.3 + 0.05 * level
  let points[4 * level + 2] = 39e-6 + level * 10e-6
  let points[4 * level + 3] = 0.3 + 0.05 * level
  let level = level + 1
end
alter vloada dc = 0.3
alter @vloada[pwl] = points
save vloada#branch
tran 1u 160u

let current = -i(vloada)
let fs_high = 0
let fs_low = 1
let fs_mid = 0
let level = 0
while level < 13
  let read_at = 39e-6 + level * 10e-6
  meas tran reading find current at=$&read_at
  if reading > fs_high
    let fs_high = reading
  end
  if reading < fs_low
    let fs_low = reading
  end
  if level = 6
    let fs_mid = reading
  end
  let level = level + 1
end

if fs_mid < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let fs_change_pct = 100 * (fs_high - fs_low) / fs_mid
  print fs_change_pct
end
.endc

.end
