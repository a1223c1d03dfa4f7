* argbiasdac output mirror loop stability
* =============================================================================
* stability.sp  --  phase margin of the SUM regulation loop
* =============================================================================
* The OTA and the SUM keeper both act on the difference between SUM and the
* OTA's VSUM input, so a voltage injected in series with that input, between
* the bias generator's VSUM and the core's VSUM_OTA pin, enters the loop
* exactly where SUM is compared. SUM then follows the injection with the
* closed-loop response H = v(SUM) / v(VSUM_OTA) = T / (1 + T), and the loop
* gain is T = H / (1 - H). The bench uses the core with its VSUM halves
* apart; argbiasdac joins them.

.include harness.spice
.include static_pins.spice

xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN IREF_CB IREF_CB IREF_DAC IREF_DAC VSUM VSUM_OTA
+ argbiasdac_core
vinject VSUM_OTA VSUM dc 0 ac 0

.include trim_search.spice

.control
* The AC operating point is the end of a power-up transient at the same code.
* A cold operating point of the whole circuit does not converge at the slow
* corner, so the state is written out with wrnodev, and the run's own deck
* (run.sp, as signoff names it) is loaded again with that state as nodesets.
* The second code starts again from a dead supply in the reloaded deck.
foreach code 127 1
  alterparam code = $code
  alterparam supply_dc = 0
  reset
  tran 1u 40u
  set restart_name = ac
  set restart_params = "code=$code trim_code=$trim_code supply_dc=$vsup"
  source $ROOT/bench/restart.spice

  alter @vinject[acmag] = 1
  ac dec 40 1 100meg
  let closed_loop = v(xdut.sum) / v(vsum_ota)
  let loop_gain = closed_loop / (1 - closed_loop)
  let magnitude = db(loop_gain)
  let phase = 180 / pi * cph(loop_gain)
  meas ac gain_code find magnitude at=10
  meas ac phase_code find phase when magnitude=0 fall=1
  meas ac crossover_code when magnitude=0 fall=1
  let margin_code = 180 + phase_code
  set gain_$code = "$&gain_code"
  set margin_$code = "$&margin_code"
end

* A loop with too little gain at low frequency is dead or railed, and its
* crossing would give a margin that means nothing. A dead reference gives
* about -47 dB. The SUM keeper takes a live loop at code 1 down to about
* 21 dB at fast, so the guard sits at 10 dB.
if $gain_1 < 10 or $gain_127 < 10
  echo "Error: low-frequency loop gain under 10 dB, so the loop is dead"
else
  let phase_margin_deg = $margin_1
  if $margin_127 < $margin_1
    let phase_margin_deg = $margin_127
  end
  print phase_margin_deg
end
.endc

.end
