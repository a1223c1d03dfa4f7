* argbiasdac output current noise at full scale
* =============================================================================
* noise.sp  --  IOUTA current noise from .noise, full scale, typical
* =============================================================================
* The output current is sensed by a current-controlled source on the
* receiver's 0.6 V supply, so the noise is that of the current into the
* receiver load. With an output resistance far above the load's 1 kohm, the
* load's own noise adds almost nothing to that current. The operating point
* comes from a saved power-up state, because a cold one of the whole circuit
* does not converge reliably.

.include ../bench/harness.spice
.include ../bench/static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac
hsense sense 0 vloada 1
.include ../bench/trim_search.spice

.control
* -----------------------------------------------------------------------------
* Power-up at full scale, and the saved state
* -----------------------------------------------------------------------------

alterparam code = 127
reset
save vloada#branch
tran 1u 30u
let powered = -i(vloada)
meas tran powered_fs find powered at=29.9e-6
set powered = "$&powered_fs"
set restart_name = noise
set restart_params = "code=127 trim_code=$trim_code supply_dc=$vsup"
source $ROOT/bench/restart.spice

* -----------------------------------------------------------------------------
* Operating point and noise
* -----------------------------------------------------------------------------
* KLU refuses .noise, so the sparse solver is named here. The noise
* analysis needs an AC value on its input source, which here only names the
* input-referred figures that are not used.

option sparse
alter @vloada[acmag] = 1
op
let resumed_fs = -i(vloada)
set resumed = "$&resumed_fs"
noise v(sense) vloada dec 20 1 1meg 1

* The integrated plot is current after the analysis and the spectrum is
* the one before it. Their numbers depend on the plots made before.
set totals_plot = "$curplot"
print all > noise_totals.txt
let total = onoise_total
set total = "$&total"
setplot previous

* 20 points a decade from 1 Hz, so 1 kHz and 100 kHz are points 60 and 100
let spot = onoise_spectrum[60]
let grid = frequency[60]
set spot_1k = "$&spot"
set frequency_1k = "$&grid"
let spot = onoise_spectrum[100]
let grid = frequency[100]
set spot_100k = "$&spot"
set frequency_100k = "$&grid"
wrdata noise_spectrum.txt onoise_spectrum
setplot $totals_plot

let restart_error_pct = 100 * abs($resumed - $powered) / $powered
if $powered < 2e-6
  echo "Error: full scale under 2 uA, so the circuit is dead"
else
  if restart_error_pct > 0.5 or abs($frequency_1k / 1e3 - 1) > 1e-3 or abs($frequency_100k / 1e5 - 1) > 1e-3
    echo "Error: operating point or frequency grid off ($&restart_error_pct % from the power-up)"
  else
    let noise_total_na = $total * 1e9
    let noise_1k_pa = $spot_1k * 1e12
    let noise_100k_pa = $spot_100k * 1e12
    let full_scale_ua = $resumed * 1e6
    let noise_total_ppm = 1e6 * $total / $resumed
    print noise_total_na noise_1k_pa noise_100k_pa full_scale_ua noise_total_ppm restart_error_pct
  end
end
.endc

.end
