..
   ============================================================================
   failures.rst  --  design failures met, with cause and fix
   ============================================================================

################
Design failures
################

Each failure below was met in simulation or in a tool run. It gives the case
that failed, its cause and the fix that went into the design.

1. Reference
============

1.1 Cascode of the 1x device in triode
   A resistor-biased cascode on the 1x device of the pair sat in triode,
   because its gate voltage VGN is only 0.15 to 0.2 V in weak inversion. The
   output ratio was 5% off and the current rose as R to the power -1.3 over
   the trim. Fix: a diode stacked on the 1x device sets the cascode gate, and
   the 8x device has a cascode of 8 times the size.

1.2 Supply sensitivity of the PMOS mirror
   A plain long-channel PMOS mirror let IREF_DAC move 1.6% from 1.08 to
   1.32 V at tt. Fix: low-voltage PMOS cascodes with their own small bias
   branch.

1.3 Leakage of the trim switches
   Trim switches of W 50 um and L 0.5 um leaked 62 nA at ff and 27 C, so the
   step from trim code 0 to 1 was not monotonic at the fast corner. Fix:
   minimum channel length, which leaks far less per square here, and a
   narrower switch.

1.4 Corner spread beyond the trim range
   With long resistor segments the untrimmed current spread 1.73 times from
   fast to slow, more than 16 codes with 4.8% steps can cover, so code 15 was
   best at slow. Fix: the resistor is built from minimum-length rhigh units,
   whose fixed head resistance does not follow the sheet corner, and the
   segment values were stretched.

1.5 Supply sensitivity at fast and 85 C
   The outputs' lower drains sat at VGN, only 3 UT at ff and 85 C, so
   IREF_DAC moved 1.3% over the supply range. Fix: the IREF_DAC cascode at
   half density raises that drain by UT ln 2, and small start-up pull-downs
   cut the leakage into the PMOS gate line.

1.6 Planted start-up fault that gave no figure
   A fault that left the start-up pull-up open kept the reference dead at
   slow, so ref_startup printed no figure. A run without a figure is a crash
   to signoff, not a caught fault. Fix: the planted fault leaves the drain
   of the start-up sense device open instead, so the start-up never lets go
   and von rises to 1.26 to 1.31 V.

2. Test sequencer and co-simulation
===================================

2.1 Double advance of the stepper
   The walk went A4, A16, A64. The input adc_bridge had two thresholds, and
   a level between them reached Icarus as x, so 0, x, 1 counted as two rising
   edges of tclk. Fix: one threshold at VDD/2.

2.2 Sequencer dead after a second analysis
   d_cosim starts Icarus again at every analysis, and Icarus cannot start
   twice in one ngspice process. The instance then has no ports, holds its
   outputs low, and once hung. Fix: the sequencer sits under
   ``.if (cosim == 1)``, is left out of the trim operating points, and is
   brought in by alterparam and reset for the single transient.

2.3 Trim search at the corner temperature
   ``reset`` reloads the deck's temperature, so an ``option temp = 27``
   given before the search loop was lost, and at the slow corner every
   search point ran at -20 C. Fix: the temperature is set after each reset.

2.4 Co-simulation file not found
   ngspice lowers the case of ``sim_args`` paths, and a path with capitals
   was not found, after which ngspice hung. Fix: the build path of the
   sequencer is kept in lower case.

2.5 Co-simulation that never starts
   With a damaged sequencer build in the run folder, the logic bench's
   ngspice waited on d_cosim and never returned. Fix: the logic bench runs
   ngspice under a time-out of 300 s (a normal run takes seconds), and a
   run that times out prints no figure and fails.

2.6 Walk held high into the next case of the logic bench
   With branch C added, the tester program raises walk in mid-sweep on C and
   runs on to done. Walk stayed high into the following case, which is meant
   to sweep A with walk low and raise walk past position 8, so that case
   became a plain walk over A, B and C and still passed, with 36 states
   showing done instead of 13. Fix: that case lowers walk with test, and
   the program's own test counts the states that show done (13) and branch
   C (168), so a case that loses its walk level fails there.

3. Output mirror and its bias
=============================

3.1 Leakage of a long mirror source at fast and 85 C
   A single mirror source of L 1.2 um and W/L 21 leaked about 150 nA at
   VGS = 0 at ff and 85 C, more than code 1 supplies, so codes 0 and 1 came
   out alike. Fix: each source is a stack of seven segments of L 0.18 um,
   whose threshold is higher, and code 0 now gives 6.7 nA at fast.

3.2 Mismatch of very short segments
   Segments of L 0.15 um matched about 45% worse in current, because the
   2 nm length mismatch sits on a steep part of the threshold-against-length
   curve. Fix: segments of 0.18 um.

3.3 Two integrators in the loop
   SUM and the mirror gate are both high-impedance nodes, and with a fast OTA
   the phase margin at code 1 went negative. Fix: a Miller MIM capacitor with
   a series rhigh from SUM to the gate, and an OTA whose gm stays below the
   input device's gm at code 1.

3.4 Triode degeneration off at fast
   A PMOS in triode with its gate at VSS, used as the OTA's degeneration, was
   nearly off at fast. Fix: an rhigh resistor.

3.5 Limit cycle at fast, code 1
   An undegenerated weak OTA with symmetric start-up aids oscillated with a
   period of about 5 us at ff and code 1. Fix: the degenerated OTA, whose
   wide dead zone keeps the two aids apart.

3.6 Leaky aid devices at 85 C
   Long-L aid devices leaked into the mirror gate at 85 C and took the phase
   margin below zero. Fix: stacked short-L aid devices and a separate weak
   pull-down.

3.7 Slow OTA start
   272 um2 of PMOS gate on the OTA's bias node kept the OTA off for about
   3 us after the ramp. Fix: small bias devices (W 0.5 um, L 1 um).

3.8 Current burst at the end of the ramp
   VBPC followed VDD up through gate coupling and cut off the master, so the
   output overshot at the ramp's end. Fix: a 0.6 pF MIM capacitor to VSS, so
   VBPC rises from below.

3.9 Code 1 settling at slow
   With 4 Mohm of degeneration and biases that arrive late, code 1 took
   6.1 us to settle at slow. Fix: 3.3 Mohm, which gives 3.65 us in the block
   test and keeps the phase margin at 57.8 degrees or more.

3.10 Floating replica drain during power-up
   The linearity run of slow sample 7 (sign-off draw) stopped with
   "timestep too small" at 8.75 us, in the supply ramp, and named the pad's
   ESD diode. A dump of every node showed the drain between the VBPC
   replica (one PMOS of 0.72/60 um) and its cascode diode at -2.5 V, below
   VSS, while no device could pull it there. Two transistors alone, VDD
   ramped to 1.08 V with the gate held at 0.45 V, gave the same: the drain
   went to -2.4 V at ss and -20 C and below -1.7 V at every corner with
   L = 60 um, but stayed between VSS and VDD with L = 6, 20 or 3 x 20.6 um.
   The kit's model does not hold charge on a weakly-on drain of a channel
   that long. Fix: the replica is three PMOS of 0.72/20.6 um in series,
   sized to the same VBPC within 1 mV at tt and 200 nA; the same sample
   then passed the ramp.

3.11 Limit cycle at low codes at fast
   In the sign-off draw at fast, sample 13 read code 1 only 0.21 LSB above
   code 0 (DNL 0.79 LSB). Its transient showed codes 4 to 1 oscillating,
   code 2 between 40 and 240 nA, with the pull-down aid's gate gd at 0.1
   to 0.34 V instead of near VSS. The aid switches on when the
   quarter-size replica of the OTA's d1 diode sinks more than the aid's
   threshold current from wd; with a threshold of 2 units (40 nA at tt)
   the replica at balance sinks a quarter of the OTA's 100 nA, a margin of
   only 1.6 in current, about 19 mV of d1 at 85 C, which this sample's
   mismatch used up. Fix: a threshold of 4 units (M47 m = 4), a margin of
   3.2; sample 13 then settled to within 0.03 LSB at every low code, with
   gd at 21 mV.

3.12 INL of the output mirror at slow
   On the sign-off draw at slow, the worst INL was 1.0052 LSB (branch B),
   over the 1 LSB of the specification, while DNL stayed at 0.53 LSB or
   less; earlier draws, with the array's mismatch drawn per bit, had met
   it (0.65 LSB). The cause is the mirror: with the mismatch of its
   source stacks switched off (mm_ok = 0), slow sample 7 gave INL 0.20 LSB
   on both branches against 0.87 and 0.28 LSB. In a Monte Carlo of two
   stacks at equal drain voltage (ss, -20 C, 100 draws), the current ratio
   at 4.7 uA against 37 nA moves with a sigma of 1.21%: the threshold
   mismatch (about 1 mV between two stacks) gives a ratio error that
   shrinks as the source leaves weak inversion, so each branch's gain
   changes along the codes and its INL bows. Splitting each segment's five
   fingers into separate devices gave 1.25%, so the 2 nm length mismatch is
   not the cause. Attempts, all at slow on the extracted array:

   1. Two stacks in parallel for the input and each branch (gate area x2,
      IC / 2): sigma 0.69%, and sample 7 gave INL 0.43 and 0.27 LSB. But
      the mirror gate's capacitance doubled: code 0 to 1 settled in 9.84 us
      (limit 5 us), start-up in 9.76 us, phase margin 47.9 deg.
   2. As 1 with the OTA's degeneration halved (1.65 Mohm) and its bias
      doubled (IBOTA 200 nA): code 0 to 1 settled in 8.57 us, overshooting
      to twice the code-1 current and ringing.
   3. As 2 with the Miller capacitor doubled (0.3 pF): code step 5.95 us,
      start-up 5.89 us, phase margin 39.4 deg at code 127 (limit 45 deg).
      Halving the compensation resistor as well moved code 127 to 120 deg
      but code 1 to 38.3 deg, with a code step of 7.8 us.

   The mirror gate, the Miller capacitor and the OTA form a two-pole loop
   whose second pole falls with the gate capacitance, and at code 1 it is
   already set by the input device's 1.3 uS; doubling the gate area needs
   the compensation redone, not scaled. The gate drive of 3.13 to 3.16
   replaced this mirror.

3.13 Source follower in front of the mirror gate
   A follower (four NMOS segments of 4 / 0.18 um) between a symmetrical
   OTA with a near rail-to-rail output and the four 63 um2 stacks was
   built and run as a block, with the real switches and a behavioural
   array on SUM, at slow, tt, fast and slow with bcs passives. Its
   headroom held: the OTA output stood at 0.92 V at slow and full scale,
   under a ceiling near 0.98 V. The loop did not. With the Miller
   capacitor from SUM to the OTA output, the follower sits inside the
   Miller loop, whose local crossover is near gm_in / C_SUM, 5 Mrad/s at
   code 1 and about 600 Mrad/s at code 127, while the follower's pole
   gm_F / C_g stays near 5 Mrad/s at 0.3 uA. Code steps showed
   relaxation oscillations at codes 1 and 2 and ringing that never
   settled at high codes (overshoots of 20 to 40 LSB). At code 0 the
   OTA output fell to its floor, 0.45 V below the follower's turn-on, and
   every step from there crossed that dead zone with SUM running away.
   Keeping the follower's pole above the local crossover at every code
   would need a follower current near ten times the output current. Fix:
   no follower (see 3.15).

3.14 Miller capacitor into the OTA's cascode node
   With the follower, the Miller capacitor was moved from the OTA output
   to the source of a cascode on the OTA's output sink, and then into the
   OTA's diode node, which removes the right half-plane zero. The AC loop
   gain showed 90 degrees or more at every corner, but a code step
   carries more current through the capacitor than the cascode's 80 nA
   bias, the cascode cuts off and the loop relaxes with SUM swinging
   between 0.1 and 1.9 V. Fix: dropped with the follower.

3.15 Gate undershoot after a step from code 127 to 0
   With the pedestal of design notes 3.5 and the first cut's OTA on the
   larger gate, the step from 127 to 0 took 7.34 us at slow (whole
   circuit, schematic blocks): SUM fell to VSS, the gate undershot the
   pedestal's level, the pins went 2 LSB negative, and SUM came back
   through the 5 Mohm keeper only. Fix: the SUM clamp, whose current
   pulls the gate down and stops by itself once the input stack sinks no
   more than the array gives; the step then took 2.8 us. Mirrored 1:1,
   the pull-down undershot the gate after the overshoot of a step from 0
   to 127 and rang (4.78 us at slow), and after the supply ramp code 1
   settled in 5.04 us. Mirrored at one half, the step from 0 to 127 took
   4.73 us and start-up 4.14 us at slow. A doubled pull-up aid or OTA
   tail gained 0.1 to 0.2 us at slow for up to 0.24 uA of supply current
   and was not taken. At slow with the passives at bcs, code 1 still
   settled 5.28 us after the ramp (crossing run at 2a57eca), after a slow
   second overshoot while SUM came back from below VSUM. With the clamp at
   a quarter of its replica instead of an eighth, it engages 40 mV below
   VSUM instead of 60 mV and carries about 2.5 nA in regulation, a constant
   part of the pedestal. Start-up then took 4.13 us at slow_bcs and
   4.01 us at slow, and a keeper of 3.5 Mohm instead of 5 Mohm, which
   gave 4.22 us there, was not needed.

3.16 Output stack margins at 0.3 V
   With stacks of seven 50 um segments, at slow and full scale with the
   pin at 0.3 V, the cascode kept 21 mV and the source stack's top
   segment 26 mV above the model's saturation voltage (headroom bench).
   Halving the source's IC alone gave about 5 mV. Fix: five segments of
   70 um (the same 63 um2, less drop in the lower segments, and leakage at
   VGS = 0 no longer matters with the pedestal), the normal gates of the
   test mux widened from 4 to 20 um (1 mV of drop instead of 10 mV), and
   one segment fewer in the VBNC generator's replica stack, which lowers
   VBNC by 6 mV and moves that margin from the source to the cascode. The
   margins are now 32.3 mV and 32.6 mV.

3.17 Gate capacitance of one instance a finger
   With every finger of the four source stacks an instance of its own (ten
   of 7 / 0.18 um a segment, so that each draws its own length), the code
   step from 0 to 127 took 5.16 us at slow against 4.71 us before, over the
   5 us of row code_step, and the phase margin fell from 69.2 to 64.3 deg
   (codestep and stability benches, no mismatch). Junction areas set to
   those of a ten-finger device changed the step by 2 ns. The cause is the
   kit's outer fringe capacitance, which it counts once an instance for a
   device of several fingers (cfrw divided by ng). At slow one instance of
   7 / 0.18 um has 10.5 fF of gate and one of ten fingers 79.4 fF, so ten
   instances add 25 fF a segment and 0.5 pF on the mirror gate. Fix: five
   instances of two fingers (14 / 0.18 um, ng = 2) a segment, which add
   0.22 pF, and the step takes 4.92 us, the phase margin 66.8 deg and the
   start-up 4.70 us at slow (4.01 us before). The pair sigma is then 2.64%
   by the kit's terms against 2.44% with one instance a finger (design
   notes, 3.5.1).

4. Testbenches
==============

4.1 Operating points of the whole circuit
   Linearity was first taken as 128 operating points, then as a DC sweep of
   the code. Both failed now and then with "timestep too small" in the
   transient fallback, once in a few hundred cold operating points and more
   often at code steps in a sweep, most of all at slow and -20 C, where
   gmin and source stepping also failed. Finer code steps, rshunt, changed
   iteration limits and nodesets on a few nodes did not cure it. Fix: every
   bench starts from a dead circuit (VDD at 0 V, a trivial operating point)
   and ramps the supply in a transient. Codes, trim codes, supply levels and
   output voltages are stepped in time and read at the end of each window.
   The linearity readings agree with operating points within 0.03 LSB (tt,
   one mismatch sample, schematic).

4.2 Dead AC operating point at slow
   At the slow corner the AC operating point of the stability bench fell to
   the transient fallback, which left the reference dead (loop gain
   -47 dB). Nodesets on twelve bias nodes were not enough, and the solve
   only succeeded from the full state. Fix: the bench runs a power-up
   transient at the code, writes the state with wrnodev, and loads its own
   deck again with every node voltage as a nodeset (bench/resume_state.tcl).

4.3 Slow logic edges
   With code steps of 200 ns, 52 of the 60 linearity runs stopped with
   "timestep too small" while a pin crossed its inverter's threshold, and a
   1 us step of TEST stopped the testmode run at slow in the same way. The
   message names the pad's ESD diode, but the runs failed without it too.
   Edges of 20 ns and 2 ns passed on the same samples. Fix: logic pins of
   the benches switch in 20 ns, as a tester's drivers do, and normal mode,
   test mode with A and test mode with B are three separate power-up
   transients.

4.4 Coarse time steps during power-up
   With the linearity transient at a 1 us step limit, one run in 60 stopped
   with "timestep too small" during the supply ramp (slow sample 15 at
   8.65 us, fast sample 15 at 5.19 us). A limit of 0.1 us passed both, as
   did all 60 runs of an earlier full sign-off. Fix: every transient over
   the 10 us supply ramp keeps its step at 0.1 us or less.

4.5 Floating nodes at code steps
   With the 0.1 us step, 2 of 60 linearity runs still stopped with
   "timestep too small" at slow, each halfway through a 20 ns code edge
   (slow sample 4 at 1199.99 us). A larger gmin did not help. A shunt of
   1 Tohm from every node to ground (rshunt) let the same sample finish, as
   did 5 ns edges. Fix: rshunt = 1e12 in the sign-off options; it draws
   under 1 pA from any node, under 1e-4 LSB.

4.6 Stale reading after a failed operating point
   In the first linearity loop a failed operating point left the previous
   code's current in the vector, and the deck wrote it again. The error
   lines voided the run, as they should. Fix: the readings now come from one
   transient, in which a failed time step ends the run.

4.7 NaN at a code step
   With the sweep restarted from a saved state (6.3), tt sample 7 of the
   sign-off draw stopped with "timestep too small" 6 ns into the 20 ns
   step from code 64 to 63, again naming the pad's ESD diode. With
   ngspice's debug output every node voltage was NaN at that point, so a
   model evaluation, not the iteration count, stops the run: itl4 of 40 or
   100, gmin 1e-10, abstol 1e-13 and reltol 1e-4 all stopped at the same
   instant, while edges of 2, 5, 10 and 50 ns passed it. Fix: the
   linearity bench steps its codes in 10 ns; the other benches, with a
   handful of steps each, keep 20 ns.

4.8 Variable in a data file name
   A ``wrdata startup_$code.txt`` line added to the startup bench for the
   power-up curve stopped the bench, because ngspice reads ``$code.txt`` as
   the name of a variable. Fix: the name is written ``startup_{$code}.txt``.

4.9 Noise analysis under KLU
   ``.noise`` stops with "not (yet) supported with 'option KLU'", and a
   sensing source with no AC value aborts the analysis. Fix: the noise
   record sets ``option sparse`` and gives the receiver's source an AC
   magnitude of 1.

4.10 Dead-circuit guard at the rated tester clock
   At 10 MHz the walk reads under 2 uA at code 127, so the top bench's
   measurement refused the run as a dead circuit and printed no figure. Fix:
   the 10 MHz record judges each state against the full scale read 5 us
   after the last edge, once the output has settled, and prints its errors.

4.11 Model bench on the three-branch mirror
   At tt on commit 30da2c8 the model bench stopped in its block run with
   "Too few parameters for subcircuit type output_mirror", because its block
   deck instantiates the mirror without BRC, the port of branch C. The
   whole-circuit run ahead of it finished. The block deck is to be brought
   to three branches together with the model's gain_c, and until then the
   model rows give no figure.

4.12 NaN and infinite readings taken as numbers
   A test of the linearity script with a reading of nan on branch C stopped
   inside the script's arithmetic without naming the reading, and a reading
   of inf came out as dnl_lsb = inf, because Tcl's ``string is double``
   accepts both. Fix: every current of the sweep must be finite, and the
   script names the code that is not.

4.13 Test files left in the working folder
   The restart test wrote resumed.sp into tcltest's temporary directory,
   which is the working folder when a test file runs alone and build/tests
   under tests/all.tcl, where it stayed. Fix: tests/all.tcl and every test
   file that writes open a folder of their own under the system's temporary
   folder (tests/scratch.tcl) and remove it after cleanupTests.

4.14 Pad leakage with two open pins
   In the testmode_open record at fast and 85 C (tt and fast runs of
   1e1407b, extracted array), the pad read 35.8 nA (0.367 %) above the
   selected branch, the same for A, B and C, over the 30 nA budgeted for
   leakage into the pad though within the row's 2 %. Each open pin falls to
   0.12 mV, so the off test gates of both unselected branches hold the
   tester's 0.6 V, and two such gates leak about twice what one did
   (17.9 nA with one open pin in the records run of the datasheet). At tt
   the record read 8.7 nA (0.096 %) at 85 C. The circuit is unchanged, and
   a tester that leaves the other pins open reads up to 0.37 % high.

4.15 NaN after a diverged step in the supply ramp
   Slow sample 4 of an earlier state of the output mirror (ss, 1.08 V,
   -20 C, seed 4) stopped the trim search's power-up at 8.94 us with
   "timestep too small", naming the pad's ESD diode, with every node NaN.
   To find the source, a library preloaded into ngspice wrapped the
   evaluation of every OSDI model, tested its inputs, residuals and
   Jacobian for NaN and infinity, and enabled the invalid-operation trap
   inside it. The step from 8.94 to 9.12 us (0.175 us) did not converge.
   From its fifth Newton iteration the internal nodes of the VBNC stack in
   the cascode bias (eight NMOS in series, gate at 0.32 V, VDD at 0.97 V)
   swung to -0.7 V and then to -24 V, and from there every node of the
   output mirror followed, up to 6.7e5 V after 92 iterations. In iteration
   93 the PSP model of the mirror's PMOS XM28 took the square root of a
   negative number with its source at 4.3e8 V, and nine other PSP
   instances returned NaN in the same load. No model gave NaN or trapped
   at any earlier point of the step. ngspice then cut the step down to
   5e-19 s, but every retry began with NaN at the models' terminals, so
   none could converge, and the diode is only the device that the message
   names. PSP gives NaN only far outside any real bias, and the fault is
   the diverged step. The present cascode bias has the same kind of stack
   (seven NMOS for VBNC, eight for VSUM).

   The step was so long because the step holder of the harness holds
   nothing. A pulse source reads a pulse width of 0 as the whole run, so
   the holder sets a breakpoint at 0.1 us and none after it, and every
   power-up has taken steps up to a fiftieth of its length (0.4 us in the
   trim search, 0.6 us in the linearity bench), not the 0.1 us of 4.4 and
   6.2. A step limit of 0.01 us, rshunt of 1e10 and abstol of 1e-13 each
   let the run pass, and maxord 2 and itl4 of 100 did not.

   Two repairs were run. A holder of ``pulse(0 0 0 100n 100n 100n 300n 34)``,
   whose rise, width and fall each end on a breakpoint, sets one every
   0.1 us up to 10.2 us. A step limit of 0.1 us on the power-up
   transients (``tran 1u 20u 0 0.1u``) does the same without a source. With
   either, the failing run finished with trim code 15, and its 128
   readings on both branches agreed within 0.1 nA (0.003 LSB). On the
   present design (slow samples 1 and 2, linearity bench) both read the
   same DNL, INL and low-code steps as the harness as it stands, to the
   four decimals printed. The holder added about 30 % to a run (124 s to
   157 s and 125 s to 166 s), because it is carried into the restarted
   decks and cuts the steps of their first 10 us as well, while the step
   limit added at most 7 s. Fix: the holder, with its delay moved past
   the end of the run in a deck restarted with the supply flat, so that
   only a power-up carries its breakpoints. The swing bench at slow, which
   stopped the same way at 8.90 us on the present mirror, then finished
   with the same 0.915% as without the pad's ESD diodes, and no step of
   its ramp exceeded 0.1 us.

   The NaN of 4.7 did not recur on the present mirror. With 20 ns code
   edges in the linearity bench, all 20 tt samples of the sign-off draw,
   sample 7 included, finished (DNL 0.08 to 0.33 LSB, INL 0.16 to
   0.44 LSB), so that case was not searched further.

4.16 Reference start-up at steps of 2 us
   On the three-branch mirror, the slow run of the reference start-up bench
   stopped with "timestep too small" at 0.614 ms of its 1 ms ramp, where the
   whole circuit wakes, in the CI run of 44612fb. The same run passed with
   steps of 0.5 us and of 0.2 us, both reading von 0.707 V, and still
   stopped with steps of 1 us. Fix: the bench steps its ramp at up to
   0.5 us again, as before design failures 6.5.

4.17 Servoed gates of the stack pair record
   The first stack pair record held each pair's gate with an ideal
   amplifier so that the first stack carried its current. The operating
   point of all pairs together failed with "timestep too small" on 2 of 80
   samples at slow, and at every corner once the stacks' length was
   shifted for the sensitivity run. A current source into the first drain
   leaves that node without a DC path whenever the stack is off, and a gate
   set from the current error alone could not be started at all. Fix: both
   drains sit on 0.18 V sources and the common gate is swept in 1 mV steps,
   each figure read where the first stack crosses its current.

4.18 Stack segments that ngspice cannot address
   With the mirror's segments written as vectored instances, their names
   (xm10[4] and so on) hold brackets, and ngspice takes the first bracket of
   an @ vector for its parameter, so the headroom bench could not read the
   top segment's vds and vdss. Fix: the bench reads them on a probe of the
   same size outside the circuit, driven through unity followers to the
   segment's gate, drain and source voltages; at slow it reads the same
   32.6 mV as the direct reading of the one-instance segment before.

5. Unit array
=============

5.1 DNL and INL from a shared width draw
   With one device a bit (m = 1 to 64), DNL reached 0.79 LSB at the 63 to
   64 step and INL 1.24 LSB at slow over 20 samples (linearity, schematic).
   The kit divides the threshold and current-factor mismatch by sqrt(m), but
   draws the 4 nm width term once for the whole device, so bit 6 carried 64
   times one unit's width error instead of 8 times. Fix: the sources of bits
   2 to 6 are placed in fours, which leaves the width term twice the real
   one and keeps the netlist small; DNL is now 0.41 LSB and INL 0.65 LSB at
   worst.

5.2 Schematic and layout with different midpoints
   The array schematic with the units of a bit in fours on one midpoint
   could not match a layout with one cascode over every source, because
   netgen merges parallel devices but never a series stack. Fix: one
   source and one cascode at m = 1 for every site, as vectored instances,
   with the dummies as shorted sites. Each unit now draws its own width
   term too, and the whole-circuit transients cost about three times the
   CPU time (a linearity run at tt took 9.9 minutes instead of about 3).

5.3 Implant spacing between PCells
   The first one-site DRC run failed pSD.b six times: the pSD of a
   cascode's PCell and of the next site's source came 0.18 um apart, where
   the rule asks 0.31 um. Fix: one pSD strip over all devices of a row.

5.4 Latch-up distance to the well tie
   An ntap ring alone leaves the middle of the core about 70 um from a tie,
   and LU.a allows 20 um. Fix: every row carries its own ntap strip under
   its VDD rail.

5.5 Array bench with schematic neighbours
   Listed as cells in the array's configuration (kind analog), the
   reference, cascode_bias, dac_switch and output_mirror schematics made
   the row array_dnl fail with "has no layout yet", since every listed
   cell of a drawn configuration must be drawn. Fix: the array bench
   includes their netlists itself, and the configuration lists the drawn
   array alone.

6. Run time
===========

6.1 CI time with the drawn array
   With the array extracted site for site, a whole CI run took 4808 s: a
   linearity run took 8 to 10 minutes of CPU, 60 of them, on top of about
   26 minutes of CPU for the other benches at each corner. 7.8 ms of every
   Newton iteration went into loading the 617 transistor models, 90% of
   the time, so the solver (KLU saves under 15%) and the window length are
   not where the time goes. Fix: see 6.2 and 6.3. In the CI run of
   2026-12-21 a linearity run took 95 s on average over the 63 runs (110 s
   at most), and the whole CI run 1417 s; the trim search takes 35 s
   instead of 52 s (slow sample 7).

6.2 Looser time-step settings
   On slow sample 7 of the sign-off draw, trim code 15, a code sweep from
   the saved state (6.3) read, against reltol 1e-4 with steps of 1 us, within
   0.0003 LSB at reltol 1e-3, at reltol 1e-3 with trtol 14, 28 or 56 and at
   reltol 3e-3 with trtol 14, taking 31.8 s, 24.5 s, 18.4 s, 15.5 s and
   15.0 s for 24 codes against 59.8 s. The trapezoidal method took 20.5 s
   but read 0.2 LSB off, and was dropped. reltol 1e-3 over the supply ramp
   stopped the same sample with "timestep too small" at 6.03 us, so the
   ramp keeps reltol 1e-4. A step limit of 1 us instead of 0.1 us changed
   a whole sweep at reltol 1e-4 by at most 0.011 LSB and saved only 15%,
   since the code edges, not the holds, set the step. Fix: the sweep and
   the trim search's 16 windows run at reltol 1e-3 and trtol 56 with steps
   of up to 1 us; every supply ramp keeps reltol 1e-4 and steps of 0.1 us,
   held by a source of breakpoints in the harness.

6.3 Restart from a saved state
   reltol is read when an analysis starts, so a transient cannot loosen it
   after its ramp. Fix: the power-up runs alone, its state is written with
   wrnodev, and the run's own deck is loaded again with every node voltage
   as a nodeset and the supply flat; the operating point then converges at
   once, and the run keeps its mismatch (full scale within 0.02 LSB of the
   end of the power-up at slow sample 7). A first cut of the restarted sweep
   read every code one window late, so each reading belonged to the next
   code; the linearity bench now checks that full scale read in the first
   window of the restart lies within 0.1 LSB of the power-up's.

6.4 Model bench at the sign-off time-step settings
   The first model bench ran the whole circuit in one transient at reltol
   1e-4 and took 89 to 107 s of CPU a corner, and it runs six times in CI
   with the mirror fault. Fix: it restarts from the saved power-up state at
   reltol 1e-3 and trtol 56, as the linearity bench does, and checks that
   the restart lies within 0.1 LSB of the power-up. It now takes 54 to 62 s,
   and the full scale moved by under 0.01 LSB.

6.5 CI time with the model, logic and flow
   With the model, logic and flow benches and their two faults added, the
   two configurations run side by side took 1645 s on 8 cores, against
   1417 s one after the other before (CI runs of 2026-12-21). The whole
   circuit's runs start in the order of the rows, so the three code-step
   runs, the longest, started last and ran alone for the last 170 s, and
   the faults then ran for 126 s on two or three cores. KLU in place of the
   sparse solver saved 15% with two runs on an idle machine but nothing
   with eight at once (118 s against 118 s a linearity run at slow), and
   was dropped. The array's configuration at nice 10 spread its runs over
   the whole time instead of the idle end (1761 s). At nice 19, with the
   code-step row first among the project's own rows, the array's runs
   filled the idle end and the faults, and the whole circuit alone set the
   time (1608 s, of which 11300 s of run time on 8 cores). Most of that
   was step limits of 20 ns and 0.1 us where the harness already holds the
   supply ramp at 0.1 us. Fix: the code-step and start-up benches step at
   up to 0.1 us and the others at up to 1 us. At the worst corner of each
   row the figures moved by at most 0.014 us (code_step 4.9498 to
   4.9534 us at slow, startup 3.692 to 3.706 us at slow) and 0.0007% or
   0.001 LSB elsewhere, and the runs took 30% to 64% less time.
   The CI run of 439df32 then took 1384 s, with 9300 s of run time for
   the whole circuit's benches. The next CI run, of b2bf8c0, gave the same
   figures in 1569 s, with 10700 s of run time for the same runs, so the
   machine's speed alone moves the CI time by about 14%. The reference
   start-up bench, whose three runs also decide the length of the faults'
   part, then went from steps of 0.5 us to 2 us over its 1 ms ramp: von
   moved by under 0.1 mV at every corner, the start-up fault still reads
   1.3116 V at slow, and a run takes 20 to 25 s instead of 33 s.

6.6 CI time with the third branch
   The CI run of 44612fb took 2097 s on 8 cores. Its rows took 1486 s,
   with 11,490 s of run time, and its faults 601 s after them, of which the
   test-mode fault of branch C took 600 s. signoff shares its cores among the
   faults, so that fault's nine test-mode runs went two at a time on an
   otherwise idle machine. The test-mode bench made five power-ups a run,
   one in normal mode and one for each select, and the linearity bench
   powered up for 30 us before its sweep. Fix: the whole circuit's
   configuration runs with twice the cores, the test-mode bench makes four
   power-ups, all in test mode, and reads every pin with SEL 11 (every test
   gate off, as in normal mode). A power-up of 20 us instead of 30 us before
   the linearity sweep was tried and dropped: on the slow draw its restart
   check read up to 0.072 LSB against its limit of 0.1 LSB, where 30 us
   reads about 0.01 LSB.

7. Power-down and wake-up
=========================

7.1 Reference overshoot against start-up time
   On each rise of EN at slow, VGN overshot its final level by 50 mV with
   the start-up pull-downs MSU3 and MSU4 at 0.5 / 4 um. The reference's
   outputs carried several times their final current for about 0.5 us,
   VBP fell 40 mV below its level and the array gave twice its current.
   Pull-downs of 0.15 / 8 um start the reference in about 1 us with no
   overshoot, but the lines that follow IREF_CB then come up on their own
   small currents (IBOTA through nref in 3.7 us at slow, VBNC and VSUM in 2
   to 7 us, because the keeper draws VSUM towards a SUM that has not yet
   risen). With the matched stacks of 3.5.1, whose gate is 0.22 pF larger,
   the power-up at slow then settled 5.19 us after the ramp, over the
   startup row's 5 us. Fix: the first pull-downs are kept. The power-up
   at slow then settles in 4.23 us (startup testbench, schematic, run
   before the CI run of the README).

7.2 Wake-up overshoot, first attempt: upper clamp on SUM and a gate floor
   The pedestal and the array reach SUM before the mirror gate, SUM winds
   up, and the OTA's pull-up aid drives the gate past its level (wake
   testbench at 01bd5cb: peak 24 times the final current at slow and
   code 1, 4.1 at tt, 2.8 at fast; settling 8.3, 6.7 and 3.6 us). Tried,
   on netlists outside the project: a PMOS from SUM to the mirror gate,
   its bulk on SUM and its gate set by a replica on VSUM, as the
   counterpart of the SUM clamp; and a source follower that lifts the gate
   to a level set by a replica of the stacks. At ss and -20 C the PMOS needs
   about 0.6 V from source to gate, against a SUM of 0.45 V, so its replica
   pins at VSS and the clamp engages only 0.15 V above VSUM: SUM still
   winds up, and code 127 peaked at 3.4 to 3.7 times. A replica of single
   0.18 um segments (fast, with a quarter of the gate per current) sits
   below the stacks' level at slow and 30 mV above it at tt, so code 1
   overshot 2.8 times at tt; a replica column of five segments is accurate
   but needs 1.3 us after IBOTA. Best case at slow: code 1 within 10% after
   4.4 us with a peak of 1.26. Two traps were met on the way. A
   transmission gate's PMOS, its gate at VSS and its terminals at 0.8 V,
   leaked 9.6 nA at ss and -20 C into the replica's node, and a
   minimum-length PMOS with its gate at its source leaked 1.6 nA there, so
   switches on such nodes need L of 0.5 um or more.

7.3 Wake-up overshoot, second attempt: the mirror diode-connected until ready
   The mirror gate was tied to SUM by an NMOS switch while a latched ready
   signal was low, with the OTA's inputs shorted, the keeper and the SUM
   clamp cut, VBP held at VDD until VSUM had reached its level, and ready
   set by a replica unit charging a replica bit line and by VSUM's own
   level. Code 127 then met both rows at every corner (within 10% after
   3.6, 2.6 and 1.7 us at slow, tt and fast, peaks 1.05, 1.27 and 1.42).
   Code 1 did not: the diode holds SUM at the gate's level, 0.2 V below
   VSUM, and 30 mV lower than the regulated gate at slow, because the
   input cascode leaves saturation. After ready the OTA needs 5 to 13 us
   to bring SUM back, and overshoots 1.7 to 8 times. Inhibiting the SUM
   clamp's pull-down on the gate until SUM had caught up let the clamp feed
   the input stack without limit, and the output ran away to 140 uA.

7.4 Wake-up overshoot, third attempt: diode for high codes, clamp below
   The code's two MSBs chose the diode of 7.3 for codes of 32 and more and
   the clamp and floor of 7.2 below. Code 127 kept the figures of 7.3;
   code 1 settled in 2.7 us at fast but peaked 1.9 times, and took 6 to 15
   us at tt and slow with peaks up to 2.8 times. None of the three attempts
   meets wake_up and wake_peak at every corner for both codes, so the
   circuit keeps the clamps, and the rows are listed as missed, with the
   figures of the CI run.

7.5 Latch regeneration and the time step
   Runs with the ready latch of 7.3 stopped with "timestep too small" at
   the instant the latch regenerated, with steps of 0.1 us and of 20 ns.
   With 13 fF of MIM capacitance on each latch node, as its wiring would
   add, some of them finished and others still stopped at the same point.
   This was not pursued further, because the latch went with the attempt.

7.6 VBP boost in regulation at fast
   A boost compared a replica of one master unit, biased from VBP, with
   0.8 of a unit's current from the reference, and a PMOS and an NMOS
   mirror sank 200 times the deficit from VBP. At slow it brought VBP
   within 2% of its level in 2.3 us after EN instead of 3.6 to 4.7 us. In
   the first CI run with EN, the supply row at fast read 4.42% against 2%,
   the trim search chose code 0, and the linearity and model benches at
   slow stopped because their restarted decks read full scale 0.3 LSB away
   from the end of the power-up. At fast the replica's sink, whose drain
   sits near VDD without a cascode, carried nearly a whole unit, so the
   replica's drain stayed 74 mV under VDD, and the two mirrors turned the
   resulting leakage and deficit into some 3.5 uA sunk from VBP, rising
   with the supply. At slow the mirrors' small currents let VBP creep for
   tens of microseconds. A sink of half a unit gave 2.9%, a dead zone of
   28 nA on the NMOS mirror's diode 2.6%, and mirror devices of L 2 um
   3.5%. Fix: the boost was removed. The supply row at fast reads 0.36%
   and the restart check at slow passes (schematic runs at the corner),
   and the supply draws 313 nA asleep at fast instead of 587 nA.

