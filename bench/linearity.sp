* argbiasdac linearity of both branches, every code in one transient
* =============================================================================
* linearity.sp  --  DNL and INL over the 128 codes, IOUTA and IOUTB
* =============================================================================
* IOUTA and IOUTB are both held at 0.6 V by their receiver loads. The codes
* step down from full scale in one transient and each is read 0.1 us before
* the next step; meas/linearity.tcl fits the endpoint line of each branch.
*
* A code is held window_us. The worst code-step settling at slow is 4.85 us
* to 0.1 LSB (codestep bench, 0 to 127, schematic), and 5.2 us adds 0.35 us
* of margin. A full sweep at 10 us a code is run with --at window_us=10.

.param window_us = 5.2
.csparam window = {window_us * 1e-6}

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------
* Full scale until 30 us, then one code every window down to 0.

set window = "$&window"
let edge = 20e-9
let points = vector(512)
let step = 0
while step < 128
  let points[4 * step] = 30e-6 + (step - 1) * $window + edge
  let points[4 * step + 1] = 127 - step
  let points[4 * step + 2] = 30e-6 + step * $window
  let points[4 * step + 3] = 127 - step
  let step = step + 1
end
let points[0] = 0
let stop = 30e-6 + 127 * $window
alter vcode_select dc = 127
alter @vcode_select[pwl] = points
save vloada#branch vloadb#branch
tran 0.1u $&stop

* -----------------------------------------------------------------------------
* Readings
* -----------------------------------------------------------------------------

let current_a = -i(vloada)
let current_b = -i(vloadb)
echo "code current_a current_b" > codes.txt
let step = 0
while step < 128
  let code = 127 - step
  let read_at = 30e-6 + step * $window - 0.1e-6
  meas tran reading_a find current_a at=$&read_at
  meas tran reading_b find current_b at=$&read_at
  echo "$&code $&reading_a $&reading_b" >> codes.txt
  let step = step + 1
end
.endc

.end
