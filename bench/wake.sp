* argbiasdac power-down and wake-up on EN
* =============================================================================
* wake.sp  --  sleep current and wake-ups on EN, codes 1 and 127
* =============================================================================
* A wake-up has settled once the output stays within 10% of its final value,
* the mean of the last 5 us of the first wake-up, and its time is counted
* from EN crossing half the supply. Every wake-up of IOUTA, IOUTB and IOUTC
* is judged. A branch whose final value is under code x 2 uA / 127 is dead:
* its wake-ups count as never settled, with the time that EN stayed high,
* and no sleep or peak figure is printed.

.include harness.spice
.include static_pins.spice
xdut VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TEST SEL0 SEL1 IOUTA IOUTB IOUTC PAD DUMP EN argbiasdac

* step holder, a source that drives nothing; the control section gives it a
* breakpoint every 0.1 us while the outputs move
vwake_steps wake_steps 0 0
rwake_steps wake_steps 0 1meg

.include trim_search.spice

.control
set wr_singlescale
set worst_settle = 0
set worst_peak = 0
set worst_sleep_iq = 0
set worst_sleep_out = 0
set worst_ramp_out = 0
set worst_long_iq = 0
set worst_clamp = 0
set worst_off = 0
set alive = 1

foreach code 127 1
  alter vcode_select dc = $code

  * ---------------------------------------------------------------------------
  * EN sequence
  * ---------------------------------------------------------------------------
  * EN stays low over the ramp and 20 us after it, then wakes for 30 us, the
  * wake-up that gives the final values. Three duty cycles of 90 us off and
  * 10 us on follow, then the cold start after a sleep of 500 us. That sleep
  * counts as long because every clamped line has reached its rail: the bench
  * prints the largest distance from a rail at its end (clamp_mv). The lines
  * that no clamp holds, such as the stacks' midpoints, leak towards their
  * own levels for a few hundred microseconds, which the supply current at
  * the end of the sleep (long_sleep_iq_na) shows against that after the
  * ramp.

  let edge = 20e-9
  compose rises values 30e-6 150e-6 250e-6 350e-6 860e-6
  compose falls values 60e-6 160e-6 260e-6 360e-6
  let stop = 880e-6

  let points = 0 * vector(38)
  let event = 0
  while event < 5
    let points[8 * event + 2] = rises[event]
    let points[8 * event + 3] = 0
    let points[8 * event + 4] = rises[event] + edge
    let points[8 * event + 5] = 1
    if event < 4
      let points[8 * event + 6] = falls[event]
      let points[8 * event + 7] = 1
      let points[8 * event + 8] = falls[event] + edge
      let points[8 * event + 9] = 0
    end
    let event = event + 1
  end
  alter ven_select dc = 0
  alter @ven_select[pwl] = points

  * steps of 0.1 us for 10 us after each rise and 1 us after each fall, and
  * of 1 us over each reading of a sleep current or a final value
  let steps = 0 * vector(2 * (5 * 106 + 6 + 4 * 10))
  let index = 0
  let event = 0
  while event < 5
    let count = 0
    while count <= 5
      let steps[2 * index] = rises[event] - 5.1e-6 + count * 1e-6
      let index = index + 1
      let count = count + 1
    end
    let count = 1
    while count <= 100
      let steps[2 * index] = rises[event] + count * 0.1e-6
      let index = index + 1
      let count = count + 1
    end
    if event = 0
      let count = 0
      while count <= 5
        let steps[2 * index] = falls[event] - 5.1e-6 + count * 1e-6
        let index = index + 1
        let count = count + 1
      end
    end
    if event < 4
      let count = 1
      while count <= 10
        let steps[2 * index] = falls[event] + count * 0.1e-6
        let index = index + 1
        let count = count + 1
      end
    end
    let event = event + 1
  end
  alter @vwake_steps[pwl] = steps

  save vloada#branch vloadb#branch vloadc#branch vsupply#branch VDD EN
  save xdut.iref_dac xdut.iref_cb xdut.xcore.ibota xdut.xcore.xreference.vpg
  save xdut.xcore.xreference.vpc xdut.xcore.xreference.vgn xdut.xcore.xreference.vnc
  save xdut.xcore.xreference.su xdut.xcore.vbnc xdut.vsum xdut.xcore.vbpc
  save xdut.xcore.xcascode_bias.nref xdut.xcore.xoutput_mirror.ng xdut.xcore.sum
  tran 5u 880u

  let current_a = -i(vloada)
  let current_b = -i(vloadb)
  let current_c = -i(vloadc)
  wrdata wake_{$code}.txt current_a current_b current_c

  * ---------------------------------------------------------------------------
  * EN edges
  * ---------------------------------------------------------------------------
  * Vectors made before the transient stay in the plot of the one before, so
  * every edge is measured here.

  let half = 0.5 * $vsup
  let stop = time[length(time) - 1]
  let rise_times = vector(5)
  let fall_times = vector(5)
  let number = 1
  while number <= 5
    let rise_at = -1
    meas tran rise_at when v(EN)=$&half rise=$&number
    let fall_at = -1
    if number < 5
      meas tran fall_at when v(EN)=$&half fall=$&number
    else
      let fall_at = stop
    end
    if rise_at < 0 or fall_at < rise_at
      echo "Error: edge $&number of EN not found"
    end
    let rise_times[number - 1] = rise_at
    let fall_times[number - 1] = fall_at
    let number = number + 1
  end
  let first_rise = rise_times[0]
  let first_fall = fall_times[0]
  echo "# EN rise and fall of wake-up 1 (s)" > wake_{$code}_window.txt
  echo "$&first_rise $&first_fall" >> wake_{$code}_window.txt

  * ---------------------------------------------------------------------------
  * Sleep after the ramp
  * ---------------------------------------------------------------------------
  * Until VDD passes the receivers' 0.6 V, the pins' drain junctions conduct
  * into the unpowered supply, so the ramp is read from 0.7 V on. Even then
  * the junctions' capacitance to VDD sources C dV/dt into every receiver
  * while the supply ramps, so the sleep figures are judged on the flat
  * supply, from 1 us after the ramp until EN rises, and the ramp's own
  * currents are printed beside them.

  let pins_at = -1
  meas tran pins_at when v(VDD)=0.7 rise=1
  let flat_at = 11e-6
  let sleep_end = rise_times[0] - 0.1e-6
  let sleep_start = rise_times[0] - 5.1e-6
  if pins_at < 0 or pins_at > flat_at
    echo "Error: VDD never reached 0.7 V during the ramp"
  end

  let supply_current = -i(vsupply)
  let sleep_iq = -1
  meas tran sleep_iq avg supply_current from=$&sleep_start to=$&sleep_end
  let long_start = rise_times[4] - 5.1e-6
  let long_end = rise_times[4] - 0.1e-6
  let long_iq = -1
  meas tran long_iq avg supply_current from=$&long_start to=$&long_end
  if sleep_iq = -1 or long_iq = -1
    echo "Error: no supply current in power-down"
  end
  let sleep_iq_na = sleep_iq * 1e9
  let long_iq_na = long_iq * 1e9
  echo "code $code, supply in power-down: $&sleep_iq_na nA after the ramp, $&long_iq_na nA before the cold start"
  if sleep_iq_na > $worst_sleep_iq
    set worst_sleep_iq = "$&sleep_iq_na"
  end
  if long_iq_na > $worst_long_iq
    set worst_long_iq = "$&long_iq_na"
  end

  foreach branch A B C
    let current = -i(vload{$branch})
    let magnitude = abs(current)
    let ramp_out = -1
    meas tran ramp_out max magnitude from=$&pins_at to=$&flat_at
    let flat_out = -1
    meas tran flat_out max magnitude from=$&flat_at to=$&sleep_end
    if ramp_out = -1 or flat_out = -1
      echo "Error: no output current in power-down on iout$branch"
    end
    let ramp_out_na = 1e9 * ramp_out
    let sleep_out_na = 1e9 * flat_out
    echo "code $code, iout$branch in power-down: $&sleep_out_na nA, $&ramp_out_na nA during the ramp"
    if sleep_out_na > $worst_sleep_out
      set worst_sleep_out = "$&sleep_out_na"
    end
    if ramp_out_na > $worst_ramp_out
      set worst_ramp_out = "$&ramp_out_na"
    end
  end

  * ---------------------------------------------------------------------------
  * Clamps before the cold start
  * ---------------------------------------------------------------------------

  let clamp_at = rise_times[4] - 0.1e-6
  foreach line iref_dac iref_cb xcore.ibota xcore.xreference.vpg xcore.xreference.vpc
    let level = -1
    meas tran level find v(xdut.{$line}) at=$&clamp_at
    let clamp_mv = 1e3 * abs($vsup - level)
    if level = -1
      echo "Error: no level of $line before the cold start"
    end
    if clamp_mv > $worst_clamp
      set worst_clamp = "$&clamp_mv"
    end
  end
  foreach line xcore.xreference.vgn xcore.xreference.vnc xcore.xreference.su xcore.vbnc vsum xcore.vbpc xcore.xcascode_bias.nref xcore.xoutput_mirror.ng xcore.sum
    let level = -1
    meas tran level find v(xdut.{$line}) at=$&clamp_at
    let clamp_mv = 1e3 * abs(level)
    if level = -1
      echo "Error: no level of $line before the cold start"
    end
    if clamp_mv > $worst_clamp
      set worst_clamp = "$&clamp_mv"
    end
  end

  * ---------------------------------------------------------------------------
  * Wake-ups
  * ---------------------------------------------------------------------------
  * Wake-up 1 is the first after the ramp, 2 to 4 the duty cycles and 5 the
  * cold start. The last exit from the 10% band is the settling time, and an
  * output still outside the band when EN falls never settled.

  let floor = $code * 2e-6 / 127
  foreach branch A B C
    let current = -i(vload{$branch})
    let final_from = fall_times[0] - 5.1e-6
    let final_to = fall_times[0] - 0.1e-6
    let final = -1
    meas tran final avg current from=$&final_from to=$&final_to
    if final = -1
      echo "Error: no final value on iout$branch"
    end
    let final_ua = final * 1e6
    let deviation = abs(current - final)
    let band = 0.1 * final
    if final < floor
      set alive = 0
      echo "code $code, iout$branch: final value $&final_ua uA, under code x 2 uA / 127"
    end

    let number = 1
    while number <= 5
      let rise_at = rise_times[number - 1]
      let check_at = fall_times[number - 1] - 20e-9
      let settle_us = (check_at - rise_at) * 1e6
      if final < floor
        echo "code $code, iout$branch, wake-up $&number: never settled, counted as $&settle_us us"
      else
        let peak = -1
        meas tran peak max current from=$&rise_at to=$&check_at
        let end_deviation = -1
        meas tran end_deviation find deviation at=$&check_at
        let last_out = -1
        meas tran last_out when deviation=$&band cross=last from=$&rise_at to=$&check_at
        if peak = -1 or end_deviation = -1
          echo "Error: no reading of wake-up $&number on iout$branch"
        end
        let ratio = peak / final
        if end_deviation > band
          echo "code $code, iout$branch, wake-up $&number: never settled, counted as $&settle_us us, peak $&ratio of $&final_ua uA"
        else
          let settle_us = 0
          if last_out > rise_at
            let settle_us = (last_out - rise_at) * 1e6
          end
          echo "code $code, iout$branch, wake-up $&number: settled after $&settle_us us, peak $&ratio of $&final_ua uA"
        end
        if ratio > $worst_peak
          set worst_peak = "$&ratio"
        end
      end
      if settle_us > $worst_settle
        set worst_settle = "$&settle_us"
      end
      let number = number + 1
    end

    * turn-off, until the output stays within 1 nA of its level just before
    * the next rise, which at fast carries the stacks' leakage
    let number = 1
    while number <= 4
      if final >= floor
        let fall_at = fall_times[number - 1]
        let asleep_at = rise_times[number] - 0.1e-6
        let asleep = -1
        meas tran asleep find current at=$&asleep_at
        if asleep = -1
          echo "Error: no level of iout$branch before wake-up $&number"
        end
        let off_deviation = abs(current - asleep)
        let last_on = -1
        meas tran last_on when off_deviation=1e-9 cross=last from=$&fall_at to=$&asleep_at
        let off_us = 0
        if last_on > fall_at
          let off_us = (last_on - fall_at) * 1e6
        end
        echo "code $code, iout$branch, turn-off $&number: within 1 nA of its sleep level after $&off_us us"
        if off_us > $worst_off
          set worst_off = "$&off_us"
        end
      end
      let number = number + 1
    end
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A dead circuit still prints its wake-up time, so that a start-up that never
* fires fails wake_up with a figure rather than voiding the run.

let wake_up_us = $worst_settle
if $alive = 1
  let peak_ratio = $worst_peak
  let sleep_iq_na = $worst_sleep_iq
  let sleep_out_na = $worst_sleep_out
  let ramp_out_na = $worst_ramp_out
  let long_sleep_iq_na = $worst_long_iq
  let clamp_mv = $worst_clamp
  let off_us = $worst_off
  print wake_up_us peak_ratio sleep_iq_na sleep_out_na ramp_out_na long_sleep_iq_na clamp_mv off_us
else
  echo "the outputs are dead, so only the wake-up time is printed"
  print wake_up_us
end
.endc

.end
