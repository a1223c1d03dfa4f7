..
   ============================================================================
   design_notes.rst  --  inversion coefficients and design trades
   ============================================================================

##############################
argbiasdac design notes
##############################

1. Design
=========

argbiasdac sinks a 7-bit programmable bias current (50 nA LSB, 6.35 uA full
scale) into each of three output pins. A beta-multiplier reference with a
4-bit trim sets 1 uA and feeds 2 uA into a PMOS master of 40 unit sources.
The master biases 127 unit sources, grouped by bit, each under its own
cascode. Steering switches send each bit group to SUM or to DUMP. SUM is the
input of an NMOS mirror whose shared gate is driven by a small OTA that holds
SUM at VSUM, and three cascoded 1:1 output branches copy the current to
IOUTA, IOUTB and IOUTC through a transmission-gate test mux. Every mirror
stack also carries a pedestal of 3.2 LSB, which a matched source returns at
each branch (section 3.5).

Every inversion coefficient (IC) below is the device's current divided by
its W/L and by the kit's current per square at IC = 1, which was measured
on the kit (W = 2 um, VDS = 0.3 V). That current is 0.16, 0.20 and 0.27 uA
for sg13_lv_pmos and 0.65, 0.73 and 0.80 uA for sg13_lv_nmos at the slow
(-20 C), typical (27 C) and fast (85 C) corners.

2. Inversion coefficients
=========================

The table gives each device of the unit, the master, the cascodes and the
output mirror, with its IC at the typical corner and at the corners that
bound it. The output mirror is given at full scale with its pedestal, where
the trimmed current is 4.66, 6.30 and 9.78 uA at slow, typical and fast
(model bench, extracted array, CI run of 1340237) and the pedestal 0.12,
0.16 and 0.25 uA. A stack of five segments counts as one device of W/L
70 / 0.9 um.

======================== ============ ========= ======= ======= ======= =====================================
Device                   W / L (um)   Current   IC slow IC tt   IC fast Bound that sets it
======================== ============ ========= ======= ======= ======= =====================================
Unit source              0.72 / 8.6   50 nA     2.8     2.9     3.4     match: WL 6.2 um2, sigma 1.6 %
Unit cascode             1.0 / 0.8    50 nA     0.19    0.20    0.23    start-up: under 1 um2 on VBPC
Master source (x40)      0.72 / 8.6   2 uA      2.8     2.9     3.4     same as the unit, so they track
Master cascode (x40)     1.0 / 0.8    2 uA      0.19    0.20    0.23    same as the unit cascode
Steering switch (unit)   1.0 / 1.2    50 nA     0.28    0.29    0.34    source near 0.5 V, cascode headroom
Mirror source (x4)       70 / 5x0.18  full sc.  0.09    0.11    0.16    match: WL 63 um2 for INL
Mirror cascode (x4)      54 / 0.5     full sc.  0.07    0.08    0.12    compliance at 0.3 V when slow
Pedestal source (x4)     0.5 / 4, m16 160 nA    0.38    0.40    0.46    output resistance over the swing
Reference 1x device      9 / 4, m 4   1 uA      0.13    0.15    0.21    weak inversion for UT ln 8
======================== ============ ========= ======= ======= ======= =====================================

The unit currents scale with the reference, which is 24% low at -20 C and
52% high at 85 C with the 27 C trim code, so the IC at each corner includes
that drift. The 8x device of the reference pair runs at one eighth of the 1x
device's IC. The first cut's mirror sources (25 / 7x0.18 um, 31.5 um2) ran
at IC 0.36, 0.44 and 0.62. The present stacks have twice the gate area and
a quarter of that IC, which lowers their saturation voltage and the change
of gm/I from code 1 to full scale.

3. Trades
=========

3.1 Unit matching
   The unit's sigma is set by the threshold term (2.2 mV um), the current
   factor term (0.33% um) and the kit's 4 nm width term. At IC 3 and -20 C,
   gm/I is about 17 /V, so WL = 6.2 um2 with W = 0.72 um gives 0.88 mV,
   0.13% and 0.56%, or 1.6% in all. The 63 to 64 step then has a sigma near
   0.18 LSB. A lower IC would raise gm/I and with it the threshold term, and
   a larger unit would load VBP more.

3.2 Compliance at 0.3 V
   The unit source keeps its own headroom: at slow its source-drain voltage
   is 0.23 V against a saturation voltage near 0.15 V, and the cascode has
   far more. The steering switch saturates with its source near 0.5 V, set
   by its gate at VSS, which is why the switch runs at IC 0.3. The output
   stack is the tight one. With IOUTA at 0.3 V, slow and full scale, the
   mux's normal gates (20 um NMOS and PMOS) drop about 1 mV, and the
   cascode keeps 32.3 mV and the source stack's top segment 32.6 mV above
   the model's saturation voltage (row stack_margin, headroom bench, slow,
   CI run of 1340237). The margins come from five segments of 70 um in
   each stack, whose lower segments drop less than seven of 50 um, and
   from a VBNC generator one segment shorter, which moves 6 mV from the
   source to the cascode (design failures, 3.16). Full scale then moves
   0.92% over 0.3 to 0.9 V at slow and 1.38% at fast and 1.08 V (rows swing
   and swing_fast_low_supply, same run), where the pedestal's own sources
   add about 0.1%.

3.3 Leakage at fast against compliance
   At ff and 85 C a long mirror source of W/L 21 leaks about 150 nA at
   VGS = 0, more than code 1 (69 nA). The sources are therefore stacks of
   short segments of L 0.18 um, where the kit's threshold is higher. Each
   stack of five 70 um segments leaks about 12 nA at VGS = 0 at fast, but
   the pedestal keeps every stack at 3.2 LSB or more, so the mirror gate
   never falls to VSS and the leakage is only part of the regulated
   current. The first three steps lie within 0.107 LSB of the endpoint LSB
   on every mismatch sample (row low_codes, worst at fast sample 12, CI run
   of 1340237).

3.4 Start-up time
   VBP carries the gates of 167 unit sources, about 1040 um2. The master is
   fed 2 uA (1.5 uA at -20 C) and settles within the 10 us ramp. The
   cascodes stay under 1 um2 each so that VBPC is light, and VBPC has a
   0.6 pF capacitor to VSS so that it rises from below. The output settles
   4.01 us after the end of the ramp at slow, code 1 being the later (row
   startup, CI run of 1340237).

3.5 Mirror matching against loop speed
   Each branch copies SUM through its own source stack, and the threshold
   mismatch between the input stack and a branch's stack gives a gain error
   that is largest in weak inversion at low codes and smaller at full
   scale, so each branch's INL bows along the codes. The first cut's stacks
   of 31.5 um2 left INL at 1.005 LSB on one sample (design failures, 3.12).
   Every stack now has 63 um2 of gate, which halves the threshold term and
   cuts the full-scale IC to a quarter, and a fourth stack, branch C's,
   shares the gate. The gate then carries 1.95 pF at slow and low codes and
   2.3 pF at full scale (AC at the gate of the four stacks, schematic),
   about 2.8 times the first cut's, which scaled by gate area is near
   0.7 pF.

   The OTA drives the gate, a Miller capacitor (0.15 pF with 1.1 Mohm) runs
   from SUM to the gate, and the loop's second pole lies near
   gm_in / (C_g + C_SUM), gm_in being the input stack's transconductance.
   At code 1 and slow the input stack's 37 nA gives 1.3 uS, so the larger
   gate alone would put that pole near 0.6 Mrad/s (100 kHz), where no
   compensation lets code 1 settle within 5 us. A PMOS source of 160 nA
   (3.2 LSB, mirrored from IBOTA, so it follows the reference) therefore
   feeds SUM, and an equal source feeds each branch's cascode drain. Every
   stack carries the code's current plus this pedestal, while each pin
   carries the code's current alone. The pedestal is sized from the gate,
   (I_ped + I_LSB) / I_LSB at least C_g / C_g,first cut, so that the
   second pole does not fall as the gate grows. At code 1 and slow the
   input stack runs at 159 nA, gm_in is 5.6 uS and the second pole moves to
   about 2.5 Mrad/s (400 kHz). The following table gives the hand estimate
   of that pole beside the loop's crossover and phase margin from the
   stability bench (CI run of 1340237).

   ====== ==== ======== ======= ================ ========= ============
   Corner Code gm_in    C_g     Second pole,     Crossover Phase margin
                                hand estimate
   ====== ==== ======== ======= ================ ========= ============
   slow   1    5.6 uS   1.95 pF 400 kHz          247 kHz   69.2 deg
   slow   127  150 uS   2.3 pF  10 MHz           1.11 MHz  82.8 deg
   fast   1    7.7 uS   2.1 pF  540 kHz          479 kHz   68.9 deg
   fast   127  230 uS   2.4 pF  14 MHz           2.41 MHz  94.1 deg
   ====== ==== ======== ======= ================ ========= ============

   At tt the margin is 64.1 deg at code 1 (327 kHz) and 86.4 deg at code
   127, and at ss with bcs passives, where the first cut had 43 deg, it is
   54.4 deg (section 7). Because the stacks never leave regulation, code 0
   is no longer a dead state: the first step carries neither the OTA's
   offset nor the keeper's current (design review, finding 24), and code 0
   at fast no longer depends on the stacks' leakage. The only offset at
   code 0 is the mismatch of a branch's pedestal source against the
   input's, near 2 nA a sigma at slow. The pedestal costs 0.64 uA of supply
   current at tt (row iq, 5.46 uA at tt) and about 0.1% of the swing row,
   and its sources are 0.5 / 4 um at m = 16 for their output resistance.

   After a step from 127 to 0 the input stack still sinks full scale, SUM
   falls to VSS, and with the larger gate the pins went negative for some
   microseconds. An NMOS clamp from VDD to SUM, biased by a replica on VSUM
   four times its size, turns on once SUM falls about 40 mV below VSUM,
   and half of its current pulls the gate down. The gate then falls only
   while the input stack sinks more than the array gives, and the pull-down
   stops by itself. In regulation the clamp carries about 2.5 nA, a
   constant part of the pedestal. Code steps settle within 4.71 us at slow,
   the step from 0 to 127 being the longest, 3.27 us at tt and 1.85 us at
   fast (row code_step, CI run of 1340237), and INL is at most 0.578 LSB
   on the sign-off draw.

   The options set aside are given in the following table with their
   trades.

   =============================== ===================================================
   Option                          Trade
   =============================== ===================================================
   Source follower in front of the A symmetrical OTA reached the follower's gate
   gate, behind an OTA output that (0.92 V at slow and full scale, against a
   reaches near VDD                ceiling near 0.98 V), but the follower sits inside
                                   the Miller loop, whose local crossover is near
                                   gm_in / C_SUM, about 600 Mrad/s at code 127. Its
                                   pole would need about ten times the output current,
                                   and block runs oscillated at low codes and rang at
                                   high ones (design failures, 3.13 and 3.14).
   Compensation scheduled by the   Bias or Miller network switched by the MSBs speeds
   code                            the high codes, but cannot move the code-1 pole
                                   gm_in / (C_g + C_SUM), near 100 kHz at slow.
   Pedestal of 3.2 LSB (chosen)    0.64 uA of supply current at tt, 0.1% of swing, an
                                   offset at code 0 of the pedestals' mismatch, and
                                   the pins' drain junctions into an unpowered supply
                                   (section 3.6).
   =============================== ===================================================

3.6 Start-up overshoot
   At slow the reference starts near the end of the supply ramp, when the
   mirror gate is still low. The array's full current then charges SUM and
   the bit lines to near VDD, which takes the array's switches and
   cascodes out of saturation, and the OTA, at its rail, raises the mirror
   gate past its final value while the mirror draws that charge back out.
   At code 127 the output peaks at 3.34 times its final current at slow,
   2.70 at tt and 1.69 at fast (startup bench, CI run of 1340237). Before
   the loop takes over, each pin sources its branch's pedestal, about
   0.1 uA, and at code 1 the peak then reaches 21 times the final 38 nA at
   slow, once, before the output settles 4.01 us after the ramp. The
   receiver is powering up over the same ramp.

   While the supply is still at 0 V, a receiver that already holds its pin
   at 0.6 V drives the branch node through the PMOS of the mux's normal
   gate, and the drain junctions of the branch's pedestal PMOS conduct into
   the unpowered supply: about 8.5 uA a pin at tt and 16 uA at ff and
   85 C, against 20 nA to 1.4 uA with the mux alone. The startup bench's
   peaks of code 1 at tt and fast (154 and 161 times the final current)
   are this current at time zero. It stops once VDD rises above the pins.

4. Reference and trim
=====================

The 1:8 pair runs in weak inversion with its bulks on VSS, so the drop
across R is UT ln 8 plus a moderate-inversion term, and R was set from the
ref bench. R is a chain of minimum-length rhigh units, whose fixed head
resistance does not follow the sheet corner and so narrows the spread of the
untrimmed current to 0.76 to 1.26 uA over the corners at 27 C (ref bench,
schematic, CI run of 2026-12-21). The four trim segments weigh 1, 2.04, 4.15 and 8.47 units, the
span is 1.76 and the largest step at tt is 4.79%. At fast the largest step
is 5.3%, because gate leakage of the trim switches flows into the chain. The
best code lies between 1 and 14 at every corner, and the trimmed current is
within 2.1% of 1 uA.

5. Simulation method
====================

Every testbench starts from a dead circuit, with VDD at 0 V, and ramps the
supply in 10 us. Codes, trim codes, supply levels and output voltages are
then stepped in time, and each is read at the end of its window. Cold
operating points of the whole circuit at full supply do not always converge
at the slow corner, and in a sweep of the code they fail now and then at
every corner. Where a bench needs an operating point, or looser time-step
settings than a supply ramp allows, it writes the state at the end of a
power-up transient with wrnodev and loads its own deck again with every
node voltage as a nodeset and the supply flat (bench/restart.spice); the
operating point then converges at once and keeps the run's mismatch. The
stability bench does this for its AC analysis, the trim search for its 16
windows, and the linearity bench for its sweep of the 128 codes.

Transients over the supply ramp keep reltol at 1e-4 and their step at
0.1 us or less, held by a source of breakpoints in the harness that only a
power-up carries (design failures, 4.15). The reference start-up bench,
whose ramp lasts 1 ms, steps at up to 0.5 us (4.16). The trim
search's windows and the linearity sweep, which start from a saved state,
run at reltol 1e-3 and trtol 56 with steps of up to 1 us; on slow sample 7
of the sign-off draw this read within 0.0003 LSB of reltol 1e-4 at a fifth
of the CPU time (design failures, 6.2). Every node has 1 Tohm to ground
(ngspice's rshunt), which draws under 1 pA and keeps code steps at slow
from stopping the solver.

6. Layout of the unit array
===========================

The array is drawn by a KLayout script with the kit's sg13_lv_pmos PCells
(`make layout`), and its picture is made by `make plots`.

.. image:: dac_array_layout.png
   :width: 640

6.1 Sites and placement
   Every site is 11.0 um wide and 7.9 um high and holds one unit source
   (0.72 / 8.6 um) with its cascode (1.0 / 0.8 um) below the source's drain
   end, in one column. The grid has 14 columns and 16 rows. The core of 12
   by 14 sites holds the 40 master units, the 127 bit units and one spare,
   and a ring of shorted dummies one site deep surrounds it, so every unit
   has the same orientation and the same neighbours. The master and bits 1
   to 6 are placed in pairs that are point-symmetric about the centre of
   the core. The bit-0 unit lies beside the centre and the spare across
   from it. Each bit's pairs are dealt out from the centre outwards in
   proportion to the bit's weight, so every group has its centroid at the
   centre and nearly the same mean square distance from it.

6.2 Wiring
   Three Metal1 stubs run down every site (source gate, cascode gate and
   cascode drain) across the Metal2 tracks of its row, and one Via1 on each
   picks its net. VBP and VBPC run along every row of the core, and each bit
   has a track in the rows that hold its units. Metal3 risers at the left
   edge join the tracks of each net and end at the bottom edge in the pins.
   A dummy ties its gates, its drain and its midpoint to VDD. One NWell
   covers the array, and an ntap ring ties it to VDD.

   Two rules of the kit shape the rows. Every row carries its own ntap strip
   under its VDD rail, because the ring alone leaves the middle of the core
   about 70 um from a tie and rule LU.a allows 20 um. Every row also has
   one pSD strip over its devices, because the PCells' own pSD of a cascode
   and of the next site's source come 0.18 um apart (pSD.b asks 0.31 um).

The pins are on Metal3, 0.3 um wide, at the bottom edge of the cell
(y = -2.0 um), and are listed in the following table with the centre of
each riser from the cell's origin, which is the lower left corner of the
site grid.

====== ======== ======== ===========================================
Pin    Layer    x (um)   Net
====== ======== ======== ===========================================
VDD    Metal3   -1.5     supply, NWell, sources, dummies
VBP    Metal3   -2.1     source gates and master drain
VBPC   Metal3   -2.7     cascode gates
BIT0   Metal3   -3.3     cascode drain of bit 0
BIT1   Metal3   -3.9     cascode drains of bit 1
BIT2   Metal3   -4.5     cascode drains of bit 2
BIT3   Metal3   -5.1     cascode drains of bit 3
BIT4   Metal3   -5.7     cascode drains of bit 4
BIT5   Metal3   -6.3     cascode drains of bit 5
BIT6   Metal3   -6.9     cascode drains of bit 6
====== ======== ======== ===========================================

6.3 Checks and extraction
   The following figures come from ``signoff run signoff/dac_array.toml``
   (logs in build/signoff/dac_array). The cell measures 162.2 um by
   129.5 um (21,000 um2). The kit's KLayout DRC finds no violation, and
   Magic and netgen match all 448 devices and the 10 ports (the 114 shorted
   dummies are dropped from the comparison).
   The capacitance-only extraction keeps the junction areas and perimeters
   of every active device and adds 982 capacitors, 3.14 pF of wiring in
   all. The following table gives the wiring capacitance on each port's
   net, coupling included.

====== ========== ====== ==========
Net    Wiring     Net    Wiring
====== ========== ====== ==========
BIT0   35 fF      BIT5   709 fF
BIT1   57 fF      BIT6   884 fF
BIT2   108 fF     VBP    1420 fF
BIT3   192 fF     VBPC   747 fF
BIT4   451 fF     VDD    1612 fF
====== ========== ====== ==========

7. Crossing corners
===================

The CI corners join slow transistors with the low supply, the cold end and
the passives at wcs, and fast transistors with the high supply, the hot end
and the passives at bcs. The ranges of the specification allow other
combinations, so each block's shortest testbench was run once at the
crossing corners below, outside CI, by ``make crossings`` with the
configuration ``crossings/crossings.toml``. Slow and cold at 1.08 V is the
slow corner itself, and its figures are the ones that CI gives. The passives
column sets rhigh, the MIM capacitors and the bipolar models together.

=========== ======= ====== =========== ========
Corner      Process Supply Temperature Passives
=========== ======= ====== =========== ========
fast_1v08   ff      1.08 V 85 C        bcs
slow_bcs    ss      1.08 V -20 C       bcs
fast_wcs    ff      1.32 V 85 C        wcs
=========== ======= ====== =========== ========

Every row at every crossing corner is given in the next table with its
limit. Each figure comes from ``make crossings`` (``signoff sim`` of that
configuration at that corner, logs in build/crossings), run on 2026-12-21
at commit 9a3845f, with the unit array extracted from its layout and the
other blocks from their schematics, with no mismatch samples. The
reference rows are read at 27 C, where the trim code is chosen, and the
test-mode row is the worst of -20, 27 and 85 C. Lines marked printed are
figures that a testbench prints and no row judges, and not bound marks a
row whose limit the specification or the plan sets at other corners.

======================== =========== ===================== ========= ======== ======== =========
Row                      Testbench   Limit                 fast_1v08 slow_bcs fast_wcs Result
======================== =========== ===================== ========= ======== ======== =========
iref_untrimmed           ref         0.7 to 1.3 uA         1.253     1.247    0.776    met
iref_trimmed             ref         0.95 to 1.05 uA       0.987     1.010    0.991    met
trim code                ref                               1         2        14       printed
ref_startup              ref_startup at most 1.08 V        0.718     0.773    0.639    met
startup                  startup     at most 5 us          2.38      4.13     1.42     met
peak ratio, code 1       startup                           163.3     20.3     159.1    printed
peak ratio, code 127     startup                           1.64      3.26     1.75     printed
stability                stability   at least 45 deg       67.9      54.4     81.7     met
swing                    swing       at most 2 %           1.38      0.92     1.40     met
swing_fast_low_supply    swing       at most 2 %           1.38      0.92     1.38     met
supply                   supply      at most 2 %           0.35      0.69     0.56     met
low_codes_nominal        linearity   at most 0.3 LSB       0.079     0.023    0.086    met
code_step                codestep    at most 5 us          1.95      3.15     3.03     met
testmode                 testmode    at most 2 %           0.020     0.045    0.0044   met
iq                       iq          at most 6 uA (tt)     8.20      4.11     8.39     not bound
stack_margin             headroom    at least 30 mV (slow) -35.4     32.0     -35.4    not bound
cascode margin (mV)      headroom                          -1.2      32.0     -1.0     printed
source margin (mV)       headroom                          -35.4     32.7     -35.4    printed
drive margin (mV)        headroom                          57.4      277.6    57.3     printed
======================== =========== ===================== ========= ======== ======== =========

Every row that binds at every corner is met at the three crossings. At
slow_bcs, where the first cut's phase margin (43.0 deg) and code step
(5.63 us) missed, the larger mirror gives 54.4 deg and 3.15 us. Code 1's
start-up at slow_bcs took 5.28 us in the earlier run at commit 2a57eca, with
the SUM clamp at an eighth of its replica, and 4.13 us here, with the clamp
at a quarter (design failures, 3.15).

The row stack_margin is budgeted at the slow corner only, where the output
sits at 0.3 V with the least room, and at slow_bcs it reads 32.0 mV. At
both fast corners, with IOUTA at 0.3 V and full scale, the top segment of
the source stack is 35.4 mV and the cascode 1.0 to 1.2 mV below their
saturation voltages. The margins are the same at 1.08 and 1.32 V and with
the passives at either end, because the stack's room is set by the
output's 0.3 V and by VBNC, not by the supply, and the ff devices at 85 C
carry the largest full scale (9.67 uA, twice the 4.78 uA of slow_bcs). The
swing row still holds at ff and 85 C, at 1.38% with the supply at 1.08 V
and 1.40% at 1.32 V. The row swing_fast_low_supply, which keeps that case
in CI, sets the supply to 1.08 V, so at fast_1v08 and slow_bcs it repeats
the swing row, and at fast_wcs it gives ff, 85 C and wcs passives at
1.08 V.

The gate drive's margin is the smaller of the margins of the OTA's output
pair, the PMOS above the mirror gate and the NMOS below, and the NMOS sets
it at every crossing corner. It is 57.4 and 57.3 mV at the fast corners and
277.6 mV at slow_bcs, while the PMOS keeps 255, 395 and 288 mV at
fast_1v08, slow_bcs and fast_wcs.

The supply current row (iq) binds at the typical corner only. At ff and
85 C it reads 8.2 to 8.4 uA, because the bias branches follow the
reference, and the full scale at 85 C is about 55% above its value at 27 C,
where the trim code is chosen. The pedestals of the four mirror stacks,
3.2 LSB each, add about 0.9 uA at that corner.

At both fast corners the startup bench's peak over the final current of
code 1 is 163 and 159, and code 127 at fast_1v08 reads 1.64. All three
come from a peak of about 16 uA at time zero, with the supply still at
0 V. The receiver's 0.6 V then reaches each branch node through the PMOS of
the test mux's normal gate, whose gate is at 0 V, and the drain junctions
of the branch's pedestal PMOS conduct it into the unpowered supply. An
operating point of the test mux's schematic with the three pedestal devices
alone (ff, 85 C, supply at 0 V) gives 15.9 uA a pin, and 1.4 uA without
them. The current falls as the supply rises and is under 0.1 uA by 5.5 us,
before the loop starts. Code 127 peaks at 1.75 times its final current at
fast_wcs and at 3.26 times at slow_bcs, which is the start-up overshoot of
section 3.6.

The three corners took 56 minutes of CPU time in all (each run's time from
its files, one thread a run): 18.5 minutes at fast_1v08, 20.3 at slow_bcs
and 16.9 at fast_wcs. Make ran the corners one after another, two runs at
a time, in 31 minutes of wall time (19:03 to 19:34 on 2026-12-21), while
other runs shared the machine.
