* argbiasdac pin currents with the supply off
* =============================================================================
* pins_off.sp  --  output and pad currents while VDD is at 0 V
* =============================================================================
* VDD is held at 0 V while IOUTA, IOUTB, IOUTC and PAD are held together at
* 0.3, 0.6, 0.9 and 1.32 V, each level an operating point. The receivers'
* and the tester's resistors are cut to 1 mohm, so that each pin sits at its
* source's level. A transient would leave the floating gates of the
* pedestal sources where the pins' edges kicked them, so the currents are
* read at the steady state instead.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac

.control
set num_threads=1

* supply off and pins held
alter vsupply dc = 0
let off = 0 * vector(4)
let off[2] = 1
alter @vsupply[pwl] = off
alter rloada = 1e-3
alter rloadb = 1e-3
alter rloadc = 1e-3
alter rtester = 1e-3

* -----------------------------------------------------------------------------
* Levels
* -----------------------------------------------------------------------------

set levels = ( 0.3 0.6 0.9 1.32 )
set index = 1
foreach suffix 0v3 0v6 0v9 1v32
  set level = $levels[$index]
  foreach source vloada vloadb vloadc vtester
    alter $source dc = $level
  end
  op

  if abs(v(IOUTA) - $level) > 1e-3 or abs(v(PAD) - $level) > 1e-3 or abs(v(VDD)) > 1e-9
    echo "Error: the pins or the supply are off their levels at $level V"
  end
  let currents = 0 * vector(3)
  let currents[0] = -1e6 * i(vloada)
  let currents[1] = -1e6 * i(vloadb)
  let currents[2] = -1e6 * i(vloadc)
  let largest = currents[0]
  if abs(currents[1]) > abs(largest)
    let largest = currents[1]
  end
  if abs(currents[2]) > abs(largest)
    let largest = currents[2]
  end
  let out_{$suffix}_ua = largest
  let pad_{$suffix}_ua = -1e6 * i(vtester)
  let supply_ua = 1e6 * i(vsupply)
  echo pins at $level V: IOUTA IOUTB IOUTC $&currents uA, into VDD $&supply_ua uA
  print out_{$suffix}_ua pad_{$suffix}_ua

  let next = $index + 1
  set index = "$&next"
end
.endc

.end
