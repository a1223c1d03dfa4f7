* argbiasdac full scale against output voltage
* =============================================================================
* swing.sp  --  full-scale change over an output swing of 0.3 to 0.9 V
* =============================================================================

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP argbiasdac
.include trim_search.spice

.control
dc vloada 0.3 0.9 0.01
let current = -i(vloada)
meas dc fs_mid find current at=0.6
let fs_high = vecmax(current)
let fs_low = vecmin(current)

if fs_mid < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  let fs_change_pct = 100 * (fs_high - fs_low) / fs_mid
  print fs_change_pct
end
.endc

.end
