..
   ============================================================================
   design_review.rst  --  faults found in the plan and their cover
   ============================================================================

#############
Design review
#############

1. Findings
===========

The plan was read against the requirements before design, and every fault
that could be shown with a worked case was fixed in the plan. A second
reading added four cases (S1 to S4). The table lists each case, its
severity, the fix or the reason for none, the testbench or run that covers
it, and what that run gave. Every result is from the schematic with
estimated wire loads, in the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 14 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Reference at slow with R sized by formula: the bulk-on-VSS drop is UT ln 8, so the untrimmed current is 0.63 to 0.67 uA and the top trim code still misses 1 uA.
     - Blocks both reference rows at slow
     - Bulk on VSS, R set from the ref bench, 16 codes over a span of 1.76, switches at 0.15% of R.
     - ref at slow and fast, 27 C
     - Met. Untrimmed 0.764, 0.954 and 1.259 uA at slow, tt and fast; best codes 14, 9 and 1 give 0.979, 0.989 and 0.988 uA; no end code.
   * - 2
     - Unit of 3 um2 at IC 3 and -20 C: unit sigma 2.2 to 2.4%, so DNL 0.7 LSB fails in 8 to 16% of 20-sample runs.
     - Erodes DNL margin
     - Unit WL 6.2 um2 with W 0.72 um, sigma 1.6% with all three kit terms.
     - linearity at slow, 20 samples, with the unit error of each sample
     - Met. DNL at most 0.41 LSB at slow; the code-1 step, which holds the bit-0 unit and the mirror at 50 nA, has a sigma of 2.4% over the 20 samples.
   * - 3
     - Start-up at slow: 0.725 uA into the master cannot swing VBP in time, leaving too little of the 5 us.
     - Puts startup at slow at risk
     - 2 uA into 40 master units, cascodes under 1 um2, VBPC pre-charged from below.
     - startup at slow; the slow, cold crossing run
     - Met at slow, 3.29 us. The crossing run is not made yet.
   * - 4
     - Code 1 at ff and 85 C: a diode-connected mirror input drops out of saturation, so codes 1, 2 and 4 come out 1.3 to 2.3 times too large.
     - Blocks DNL, INL and main at fast
     - Input under a cascode on the shared VBNC, OTA holding SUM at VSUM.
     - linearity and low_codes at fast; stability at every corner
     - Met. DNL 0.29 and INL 0.52 LSB at fast; low_codes 0.09 LSB; phase margin 58.9 degrees at fast, the worst corner.
   * - 5
     - Mirror sources of 10 um2: a threshold offset bows INL by 0.25 LSB per mV.
     - Blocks INL below about 20 um2
     - Each mirror source 31.5 um2.
     - linearity at tt and slow, 20 samples
     - Met. INL at most 0.50 LSB at tt and 0.65 LSB at slow.
   * - 6
     - Walk at the rated 10 MHz tester clock: the output needs microseconds per state.
     - Blocks main at every corner
     - The tester reads at 100 kHz or less; the logic is still timed at 10 MHz.
     - top at 80 kHz at every corner; ``make records-top-10mhz`` at every corner, kept as a listed miss
     - Met at 80 kHz: no code error at any corner (CI). At 10 MHz (records of 2026-12-21, extracted array) 16 states are off at tt and 15 at slow and fast, while DONE comes after the 20th edge as it should; listed in signoff/pending (top_10mhz).
   * - 7
     - ref_startup ramped only to 1.08 V, so a reference that started after the ramp still passed.
     - The row could not fail where start-up is hardest
     - Ramp to 1.32 V at every corner, von on the rising ramp, no figure if 90% is never reached.
     - The planted start-up fault through ref_startup
     - Caught. With the start-up sense drain open, von is 1.27 V at tt and the fault check passes.
   * - 8
     - iq with a dead reference passed 6 uA.
     - A dead circuit passes iq
     - iq fails unless the master current (40/127 of DUMP) is at least 0.5 uA.
     - iq at tt, and iq on the planted start-up fault
     - Met at tt, 4.69 uA. On the planted start-up fault iq printed 36.2 uA and failed.
   * - 9
     - Test mode at fast and 85 C with both normal gates off: the unselected branch's off test gate leaks 0.3 to 2.6% of full scale into the pad.
     - Blocks testmode at fast
     - Only the selected branch leaves its pin; the other stays on its receiver load.
     - testmode at every corner and at -20, 27 and 85 C; ``make records-testmode-open``
     - Met. CI: 0.0003% at worst, fast and 85 C. With the other pin open (records of 2026-12-21, extracted array) 0.183% at fast and 85 C, within the 2% of the row.
   * - 10
     - Output stack at 0.3 V and 85 C: IC 1.3 to 2.5 needs more than the 0.29 V left.
     - Erodes margin; the fast, hot, 1.08 V crossing fails
     - Source IC 0.5 and cascode IC 0.1 at the hot full scale; the 30 mV rule stated for slow only.
     - swing at slow; own row swing_fast_low_supply at fast and 1.08 V
     - Met at slow, 0.64%, with 21 and 17.5 mV of margin instead of 30 mV (listed in signoff/pending, output_stack_margin). CI: 1.13% at fast and 1.08 V.
   * - 11
     - The steering switch, gate at VSS, was budgeted as a 50 mV drop, which needs W/L of 190 or more.
     - The budget did not describe the circuit
     - The switch is saturated with its source near 0.5 V, leaving about 0.4 V to the unit and cascode.
     - supply at slow
     - Met at slow, 0.73%.
   * - 12
     - cascode_bias needs a branch for each gate, so the quiescent total is near 5.3 uA, not 4.3 uA.
     - Erodes iq margin
     - Budget of 0.6 uA for cascode_bias and 0.3 uA for the OTA.
     - iq at tt
     - Met, 4.69 uA at tt.
   * - 13
     - Linearity stepped in a transient at 5 us or more per code would need hours over 60 runs.
     - Blocks CI
     - Linearity was planned as operating points. They do not converge reliably here, so codes step every 10 us in one transient.
     - The CI wall time
     - CI wall time is given with each landing; see the README.
   * - S1
     - Mirror gate would have to go below VSS at code 1 at fast and 85 C, because the large sources leak at VGS = 0.
     - Blocks DNL and INL at fast
     - Each mirror source is seven series segments of L 0.18 um, whose threshold is higher.
     - Own row low_codes at every corner; linearity at fast
     - Fixed. CI: steps from code 0 to 3 within 0.172 LSB at every corner (worst at fast, where code 0 gives 25 nA with no mismatch).
   * - S2
     - Start-up was checked only at full scale, and code 1 settles late at slow.
     - Hides a startup miss
     - The startup bench runs codes 1 and 127 and reports the later; the loop and its start-up aids were sized for code 1.
     - startup at every corner
     - Fixed. CI: 3.69 us at slow, the worse of the two codes; 0.94 us at tt and 1.40 us at fast.
   * - S3
     - The whole-circuit row passes with no output current, and a branch with the wrong gain passes.
     - A dead circuit passes main
     - top fails unless each branch's full scale lies within 2 to 12 uA, and both branches are judged against branch A's full scale.
     - top at every corner; measurement tests of meas/top.tcl
     - Fixed. CI: no code error at any corner; the guards are covered by the tests of meas/top.tcl.
   * - S4
     - Tester and sequencer can disagree on the state after TEST falls and after TRST_N is released.
     - Wrong codes on a tester
     - TEST low clears the stepper, and the first advance is the third rising edge of TCLK after TRST_N rises.
     - The logic bench: ngspice with the sequencer in d_cosim around the compiled model
     - Met. CI: no failed check of 2537, among them TEST low clearing a finished stepper, the third rising edge after TRST_N rises as the first advance, TRST_N in mid-sweep and WALK changed in mid-sweep.

2. Review of the first cut
==========================

A second review read the first cut's netlists, benches and waveforms and the
plan for the drawn array, the model, the logic and the crossing corners
(findings 14 to 23). The table gives each finding in short, what was done,
the run that covers it and what that run gave. Figures marked CI come from
the clean-clone CI run of 2026-12-21 named in the README, with the array extracted from
its layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 28 26 20 22

   * - No.
     - Finding
     - Fix
     - Test or run
     - Result
   * - 14
     - The array schematic shared one midpoint per bit, so LVS against a drawn array could not match, and every unit did not draw its own mismatch.
     - One source and one cascode at m = 1 for every site, as vectored instances, with 57 shorted dummy sites; the layout matches it site for site.
     - ``signoff run signoff/dac_array.toml`` (DRC, LVS, extraction, the layout fault); linearity on the extracted array
     - CI: DRC, LVS and extraction pass, 448 devices; the fault that wires a unit of bit 5 to bit 4 fails LVS. Linearity on the extracted array: DNL 0.533 LSB, INL 1.005 LSB at worst, a miss by 0.005 LSB on one branch of one run (design failures, 3.12; listed in signoff/pending).
   * - 15
     - The mirror threshold at ff and 85 C would have to go below VSS at code 1.
     - Already handled by the stacked mirror segments.
     - Row low_codes at every corner; linearity at fast on two further draws
     - CI: low_codes 0.172 LSB at fast. Draws: see 22.
   * - 16
     - The mirror fault as twice its fingers changes nothing, and the model's gain is never shown to move.
     - m = 2 on every segment of the input stack, a patch applied to a copy, caught by the own row branch_gain (each branch over the SUM current within 2% of 1) on the model bench.
     - The fault through the own row branch_gain at every corner; top at tt on the same patched copy
     - Caught. CI 439df32: branch_gain 49.8% to 49.9% at tt, slow and fast (gains near 0.501), every figure printed. On the patched copy at tt (``signoff sim ... top``, 2026-12-21): main_tt 4.086 uA, missed; code_errors 0 and state_error_lsb 0.097, because main and main_states judge each branch against branch A's own full scale, so a gain fault that halves both branches passes them.
   * - 17
     - A model of unit current times code has no DNL or INL, and a swap of two bit weights passes.
     - The model carries the seven bit currents of the array's block run, and the sequencer's self-checking bench runs in ngspice around the compiled model, so the model's decoding is checked too.
     - The model bench's errors at codes 63 and 64; the logic bench around the compiled model; the skipped-code fault through logic_bench
     - CI 439df32: the model's error against the transistors is at most 0.034 LSB at code 63 and 64 at tt and 0.078 LSB at fast, so the array's bit weights reach the model; the logic bench makes 2537 checks with no failure, and the sequencer that skips code 127 fails 274 of them.
   * - 18
     - CI time with the extracted array would pass 30 minutes.
     - The linearity sweep and the trim search restart from a saved power-up state at reltol 1e-3 and trtol 56 (design failures, 6.2 and 6.3); the window is 5.2 us against the worst measured code step at slow; ``make linearity-full`` holds every code 10 us.
     - The CI wall time; the codestep bench at slow
     - CI 439df32: 1384 s on 8 cores with the model, logic and flow benches and their faults (design failures, 6.5); code step 4.953 us at slow (extracted array). Each bench's run time is in the README.
   * - 19
     - Start-up at slow and code 127 overshoots to 2.4 times its final value and seems to ring.
     - Cause found and recorded as harmless (design notes, 3.6): the reference starts near the end of the ramp, the array charges SUM and the bit lines to near VDD, and the mirror draws that charge back once. The bench prints the peak over the final current and settles on staying within 10%.
     - startup at every corner
     - CI: settled 3.69 us after the ramp at slow; peak over final 2.84 at slow (2.83 at tt) at code 127. At fast the code-1 ratio of 11.5 is the receiver's 0.6 V forward-biasing the test mux's PMOS junctions into the unpowered supply at time zero, not the loop.
   * - 20
     - The linearity bench read IOUTA only.
     - IOUTA and IOUTB are read in the same transient and the worse branch is judged.
     - linearity at every corner
     - CI: the worst INL, 1.005 LSB, is branch B's.
   * - 21
     - The crossing corners had not been run on the design as it stands.
     - ``make crossings`` with ``crossings/crossings.toml``; the own row swing_fast_low_supply keeps the fast corner at 1.08 V.
     - Every block's shortest bench at three crossing corners
     - Table in the design notes, section 7: every row is met at fast_1v08 and fast_wcs; at slow_bcs the phase margin at code 1 (43.0 deg) and the code step (5.63 us) missed. With the larger mirror every row is met at the three crossings (``make crossings`` at commit 9a3845f, design notes, section 7), so nothing stays pending.
   * - 22
     - 2 of 20 slow linearity runs on a second draw stopped with "timestep too small".
     - The causes found and fixed: a 60 um replica whose model drives its drain below VSS in the ramp (design failures, 3.10), and a NaN at a 20 ns code step (4.7); the sweep restarts from a saved state (6.3).
     - linearity in CI; ``make linearity-draws`` with seeds 3 and 5 at slow and fast
     - CI: 60 of 60 runs finished. Draws: 80 of 80 runs finished (seeds 3 and 5, 20 samples each at slow and fast); DNL at most 0.37 LSB, INL at most 0.98 LSB.
   * - 23
     - Code 0 to 1 at slow settled 12 us after the step, and the walk's branch B code 1 read 0.64 LSB high.
     - A 5 Mohm keeper holds SUM at VSUM at code 0; a code-step bench and an own row code_step (at most 5 us); top judges each state within 0.5 LSB (own row main_states).
     - codestep and top at every corner
     - CI: code_step 4.95 us at slow; main_states 0.342 LSB at worst.

3. Review of the power-down stage
=================================

A third review read the plan for power-down, the wake-up and the accuracy
over mismatch, and the plan for the keying of branch C and the model's
trim and temperature laws (findings 24 to 38). Findings 27, 30, 37 and 38
belong to the keying and model stage, which is not built yet. The table
gives each finding in short, its severity, what was done, the run that
covers it and what that run gave. Figures marked CI 2425237 come from the
clean-clone CI run of 2026-12-22 named in the README, with the array
extracted from its layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 24 14 20

   * - No.
     - Finding
     - Severity
     - Fix
     - Test or run
     - Result
   * - 24
     - The step from code 0 to 1 moved with a sigma of 0.18 LSB over the samples at slow, the same on both branches, from the OTA's offset through the SUM keeper.
     - Erodes DNL at low codes
     - Every stack carries a 3.2 LSB pedestal returned at each branch, so the stacks never leave regulation at code 0 (design notes, 3.5); low_codes judges the mismatch samples.
     - low_codes over the 20 samples at every corner
     - CI 2425237: low_codes 0.099 LSB at worst (fast, sample 7).
   * - 25
     - INL reached 1.027 LSB at slow on a draw that CI does not use.
     - Blocks the INL row
     - Mirror stacks of 63 um2, four on the shared gate, with the pedestal keeping the loop fast (design notes, 3.5).
     - inl in CI; make linearity-draws, seeds 3 and 5 at slow and fast
     - CI 2425237: INL 0.598 LSB at worst. Draws: 80 of 80 runs finished (seeds 3 and 5 at slow and fast, commit 906799a), INL at most 0.530 LSB and DNL at most 0.434 LSB.
   * - 26
     - A source follower between the OTA and the shared gate needs its gate 0.83 to 1.05 V high at slow, above the OTA's output range.
     - Would collapse full scale at slow
     - No follower: the pedestal gives the loop its speed (design notes, 3.5; design failures, 3.13). The headroom testbench prints the gate drive's margin.
     - stability and code_step at every corner; headroom at slow
     - CI 2425237: phase margin 62.5 deg at worst, code step 4.963 us at slow, gate drive margin 277 mV at slow.
   * - 27
     - Keying branch C by cutting its current kicks the shared gate by 3 to 8 LSB.
     - Blocks key_disturb
     - Belongs to the keying stage (5b), not built here.
     - key_disturb, key_on (stage 5b)
     - Not built in this stage.
   * - 28
     - VBP must fall 0.52 to 0.60 V through 10.4 pF on the master's 1.5 uA at slow on every wake-up.
     - wake_up at slow
     - A boost from a replica master unit's deficit was built and removed, because it stayed on in regulation at fast (design failures, 7.6). VBP settles on the master's feed and the reference's start-up.
     - wake_up at every corner; the wake-up budget of design notes 3.8
     - VBP within 2% after 2.1 us at slow (schematic run, design notes 3.8). wake_up missed, CI 2425237: 7.49 us at slow, 6.65 us at tt and 3.48 us at fast, against 5 us.
   * - 29
     - Power-down with every gate clamped puts clamps against conducting devices in the reference.
     - sleep_iq fails by 2 to 500 times
     - Series PMOS devices cut the start-up sense path and the VBPC replica while EN is low, and every line is clamped on its settling side (design notes, 3.7).
     - sleep_iq at tt, printed at slow and fast; the clamp leakage record; the start-up fault
     - CI 2425237: sleep_iq 20.6 nA at tt, with 3.06 nA at slow and 314 nA at fast printed. Clamp currents in design notes 3.7. The start-up still fires on every EN rise; the start-up fault cannot be judged while wake_up misses (signoff/pending).
   * - 30
     - The model's trim and temperature laws miss the reference by 3 to 7%.
     - Model rows of stage 5b
     - Belongs to the model stage (5b), not built here.
     - model rows at 55 C and two trim codes (stage 5b)
     - Not built in this stage.
   * - 31
     - The power-up overshoot of 2.8 times full scale would reach the receiver at every wake-up.
     - A pulse at every packet
     - Row wake_peak, at most 1.5 times the final current at codes 1 and 127.
     - wake_peak at every corner
     - Missed. CI 2425237: 23.5 at slow, 4.38 at tt and 2.91 at fast, against 1.5. Three attempts are recorded in the design failures, 7.2 to 7.4.
   * - 32
     - Two branches differ at full scale by a sigma of 4.0% at slow, worst 10.3%, mostly from the per-instance length draw on 0.18 um segments.
     - Branch match unjudged
     - Each segment is five instances of two fingers, so that each draws its own length; the linearity testbench prints the branch match of every sample; own row branch_match at 12% (design notes, 3.5.1).
     - linearity at every corner with branch match judged; the stack pair record
     - CI 2425237: branch match 7.59% at worst. Pair sigma at slow 2.85% on the sign-off draw against the 2.5% target, which stays listed in signoff/pending.
   * - 33
     - Code 0 lies between -8 and +69 nA over the draw, and the datasheet gave no offset.
     - Offset unreported
     - The linearity testbench prints the offset at code 0 of every branch and sample; the path at fast is traced (design notes, 3.5.2); the datasheet gives the accuracy table.
     - linearity at every corner; the offset path record
     - CI 2425237: offset at code 0 from -16.2 to 53.5 nA over the draws (datasheet, section 4.1).
   * - 34
     - The startup testbench's peak at code 1 is the pins' junction current into an unpowered supply.
     - A peak that measures the load
     - The startup testbench prints the peak from VDD at 0.7 V on; the datasheet rates the pins while VDD is off from the pins-off record.
     - startup at every corner; the pins-off record
     - CI 2425237: peak after the pins 20.0 at slow, 3.24 at tt and 2.64 at fast at code 1, and 3.20, 2.76 and 1.72 at code 127. Pin currents with VDD off in the datasheet, section 3.1.
   * - 35
     - On a wake-up the input pedestal winds SUM up before the mirror gate is up, and the OTA overshoots.
     - wake_peak fails by 10 to 15 times at code 1
     - Three ways of holding SUM were built and run (design failures, 7.2 to 7.4); none met code 1 at every corner.
     - wake_up and wake_peak at every corner
     - Missed, CI 2425237: 7.49 us at slow, 6.65 us at tt and 3.48 us at fast, against 5 us; 23.5 at slow, 4.38 at tt and 2.91 at fast, against 1.5.
   * - 36
     - Clamping VBPC and IBOTA at VDD makes them crawl back on 50 to 100 nA.
     - wake_up fails by 2 to 5 times
     - VBPC is clamped to VSS with its replica cut by a series PMOS; IBOTA is clamped at VDD, from which it settles at power-up.
     - wake_up at every corner; the wake-up budget
     - IBOTA within 2% after 1.6 us at slow, VBPC after 16 us, which changes no current (design notes, 3.8).
   * - 37
     - Steering branch C to VDD swings its cascode drain and kicks VBNC.
     - Blocks key_disturb
     - Belongs to the keying stage (5b), not built here.
     - key_disturb, key_on (stage 5b)
     - Not built in this stage.
   * - 38
     - Branch C's stack has 2.3 mV to spare at slow for a second series switch, and the headroom testbench reads branch A only.
     - C's compliance
     - Belongs to the keying stage (5b), not built here.
     - headroom on A and C (stage 5b)
     - Not built in this stage.

