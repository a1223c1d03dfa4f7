* argbiasdac full scale against output voltage, 0 to 1.2 V
* =============================================================================
* compliance.sp  --  full scale over IOUTA from 0 to 1.2 V
* =============================================================================
* The circuit powers up with IOUTA at 0.6 V. IOUTA then steps from 0 to
* 1.2 V in 50 mV steps, 10 us each, and is read at the end of each step.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
.include ../bench/trim_search.spice

.control
let points = vector(104)
let points[0] = 0
let points[1] = 0.6
let points[2] = 29e-6
let points[3] = 0.6
let level = 0
while level < 25
  let points[4 + 4 * level] = 30e-6 + level * 10e-6
  let points[5 + 4 * level] = 0.05 * level
  let points[6 + 4 * level] = 39e-6 + level * 10e-6
  let points[7 + 4 * level] = 0.05 * level
  let level = level + 1
end
alter vloada dc = 0.6
alter @vloada[pwl] = points
save vloada#branch
tran 0.1u 280u

let current = -i(vloada)
let readings = vector(25)
echo "volts current" > compliance.txt
let level = 0
while level < 25
  let read_at = 39e-6 + level * 10e-6
  let reading = -1
  meas tran reading find current at=$&read_at
  let readings[level] = reading
  let volts = 0.05 * level
  echo "$&volts $&reading" >> compliance.txt
  let level = level + 1
end

* The knee is the lowest step, going down from 0.6 V, that still lies within
* 2% of the reading at 0.6 V.
let fs_mid = readings[12]
let knee = 0.6
let inside = 1
let level = 11
while level >= 0
  if inside = 1
    if abs(readings[level] / fs_mid - 1) <= 0.02
      let knee = 0.05 * level
    else
      let inside = 0
    end
  end
  let level = level - 1
end

let swing = readings[6,18]
if fs_mid < 2e-6 or vecmin(readings) < -1e-6
  echo "Error: full scale under 2 uA or a reading missing, so the circuit is dead"
else
  let fs_0v6_ua = fs_mid * 1e6
  let fs_change_pct = 100 * (vecmax(swing) - vecmin(swing)) / fs_mid
  let fs_1v2_pct = 100 * (readings[24] / fs_mid - 1)
  let knee_v = knee
  print fs_0v6_ua fs_change_pct fs_1v2_pct knee_v
end
.endc

.end
