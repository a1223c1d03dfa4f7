* argbiasdac output mirror loop stability
* =============================================================================
* stability.sp  --  phase margin of the SUM regulation loop
* =============================================================================
* The loop is broken by Middlebrook voltage injection in series with the
* OTA's VSUM input, in the whole circuit after the trim search. Both OTA
* inputs are gates, so the return ratio is -v(SUM) / (v(SUM) - v(VSUM pin)),
* as for a break at the SUM input.

.include harness.spice
.include static_pins.spice

xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL IOUTA IOUTB PAD DUMP IREF_CB IREF_CB IREF_DAC IREF_DAC
+ vsum_bias vsum_ota argbiasdac_core
vinject vsum_ota vsum_bias dc 0 ac 1

.include trim_search.spice

.control
* The AC operating points start at full supply.
alterparam supply_dc = $vsup
reset

* code 127
ac dec 40 1 100meg
let loop_gain = -v(xdut.sum) / (v(xdut.sum) - v(vsum_ota))
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac gain_high find magnitude at=10
meas ac phase_high find phase when magnitude=0 fall=1
meas ac crossover_high when magnitude=0 fall=1
let margin_high = 180 + phase_high
set gain_high = "$&gain_high"
set margin_high = "$&margin_high"

* code 1
alterparam code = 1
reset
ac dec 40 1 100meg
let loop_gain = -v(xdut.sum) / (v(xdut.sum) - v(vsum_ota))
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac gain_low find magnitude at=10
meas ac phase_low find phase when magnitude=0 fall=1
meas ac crossover_low when magnitude=0 fall=1
let margin_low = 180 + phase_low

* A loop with too little gain at low frequency is dead or railed, and its
* crossing would give a margin that means nothing.
if gain_low < 20 or $gain_high < 20
  echo "Error: low-frequency loop gain under 20 dB, so the loop is dead"
else
  let phase_margin_deg = margin_low
  if $margin_high < margin_low
    let phase_margin_deg = $margin_high
  end
  print phase_margin_deg
end
.endc

.end
