* argbiasdac linearity, an operating point at every code
* =============================================================================
* linearity.sp  --  DNL and INL over the 128 codes
* =============================================================================
* IOUTA is held at 0.6 V. The codes step down from full scale in one
* transient, each held 10 us, which settles every code to within 0.03 LSB of
* its operating point; meas/linearity.tcl fits the endpoint line.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
* Full scale until 30 us, then one code every 10 us down to 0; every code is
* read 0.1 us before the next step.
let window = 10e-6
let edge = 20e-9
let points = vector(512)
let step = 0
while step < 128
  let points[4 * step] = 20e-6 + step * window
  let points[4 * step + 1] = 127 - step
  let points[4 * step + 2] = 30e-6 + step * window - edge
  let points[4 * step + 3] = 127 - step
  let step = step + 1
end
alter vcode_select dc = 127
alter @vcode_select[pwl] = points
save vloada#branch
tran 0.1u 1300u

let current = -i(vloada)
let window = 10e-6
echo "code current" > codes.txt
let step = 0
while step < 128
  let code = 127 - step
  let read_at = 30e-6 + step * window - 0.1e-6
  meas tran reading find current at=$&read_at
  echo "$&code $&reading" >> codes.txt
  let step = step + 1
end
.endc

.end
