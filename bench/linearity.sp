* argbiasdac linearity, an operating point at every code
* =============================================================================
* linearity.sp  --  DNL and INL over the 128 codes
* =============================================================================
* IOUTA is held at 0.6 V. Each code is a DC operating point, to keep the
* mismatch runs short; meas/linearity.tcl fits the endpoint line.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
echo "code current" > codes.txt
set code = 0
while $code < 128
  let bit0 = floor($code / 1) % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  let bit4 = floor($code / 16) % 2
  let bit5 = floor($code / 32) % 2
  let bit6 = floor($code / 64) % 2
  alter ecode0 gain = bit0
  alter ecode1 gain = bit1
  alter ecode2 gain = bit2
  alter ecode3 gain = bit3
  alter ecode4 gain = bit4
  alter ecode5 gain = bit5
  alter ecode6 gain = bit6
  op
  let current = -i(vloada)
  echo "$code $&current" >> codes.txt
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
