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
scale) into each of two output pins. A beta-multiplier reference with a 4-bit
trim sets 1 uA and feeds 2 uA into a PMOS master of 40 unit sources. The
master biases 127 unit sources, grouped by bit, each under its own cascode.
Steering switches send each bit group to SUM or to DUMP. SUM is the input of
an NMOS mirror whose shared gate is driven by a small OTA that holds SUM at
VSUM, and two cascoded 1:1 output branches copy the current to IOUTA and
IOUTB through a transmission-gate test mux.

Every inversion coefficient (IC) below is the device's current divided by
its W/L and by the kit's current per square at IC = 1, which was measured
on the kit (W = 2 um, VDS = 0.3 V). That current is 0.16, 0.20 and 0.27 uA
for sg13_lv_pmos and 0.65, 0.73 and 0.80 uA for sg13_lv_nmos at the slow
(-20 C), typical (27 C) and fast (85 C) corners.

2. Inversion coefficients
=========================

The table gives each device of the unit, the master, the cascodes and the
output mirror, with its IC at the typical corner and at the corners that
bound it. The output mirror is given at full scale, where the trimmed
current is 4.66, 6.30 and 9.77 uA at slow, typical and fast (top bench,
extracted array, CI run of 2026-12-21); the ICs come from the first cut's
schematic operating points.

======================== ============ ========= ======= ======= ======= =====================================
Device                   W / L (um)   Current   IC slow IC tt   IC fast Bound that sets it
======================== ============ ========= ======= ======= ======= =====================================
Unit source              0.72 / 8.6   50 nA     2.8     2.9     3.4     match: WL 6.2 um2, sigma 1.6 %
Unit cascode             1.0 / 0.8    50 nA     0.19    0.20    0.23    start-up: under 1 um2 on VBPC
Master source (x40)      0.72 / 8.6   2 uA      2.8     2.9     3.4     same as the unit, so they track
Master cascode (x40)     1.0 / 0.8    2 uA      0.19    0.20    0.23    same as the unit cascode
Steering switch (unit)   1.0 / 1.2    50 nA     0.28    0.29    0.34    source near 0.5 V, cascode headroom
Mirror source            25 / 7x0.18  full sc.  0.36    0.44    0.62    compliance and leakage at fast
Mirror cascode           54 / 0.5     full sc.  0.07    0.08    0.11    compliance at 0.3 V when slow
Reference 1x device      9 / 4, m 4   1 uA      0.13    0.15    0.21    weak inversion for UT ln 8
======================== ============ ========= ======= ======= ======= =====================================

The unit currents scale with the reference, which is 24% low at -20 C and
52% high at 85 C with the 27 C trim code, so the IC at each corner includes
that drift. The 8x device of the reference pair runs at one eighth of the 1x
device's IC. The plan sized the mirror source for IC 0.5 at 8.7 uA, but the
hot full scale came out at 9.77 uA, so its IC at fast is 0.62.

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
   stack is the tight one. At 0.3 V on IOUTA the test mux drops about 10 mV,
   and the mirror source and cascode share the rest. At slow and full scale
   the source keeps 21 mV and the cascode 17.5 mV above saturation, short of
   the plan's 30 mV each, while the full scale moves 0.64% over 0.3 to 0.9 V
   (swing bench, slow, extracted array, CI run of 2026-12-21). More margin would need a lower IC, that
   is more W/L, which leaks more at fast.

3.3 Leakage at fast against compliance
   At ff and 85 C a long mirror source of W/L 21 leaks about 150 nA at
   VGS = 0, more than code 1 (69 nA). The sources are therefore stacks of
   seven segments of L 0.18 um, where the kit's threshold is higher, giving
   W/L 19.8 and 31.5 um2 of gate. Code 0 gave 6.7 nA at fast in a block
   run (schematic); in the whole circuit, with the SUM keeper and the
   switches' leakage, it gives 25 nA, and the first three steps lie within
   0.172 LSB of the endpoint LSB (row low_codes, fast, extracted array, CI
   run of 2026-12-21).

3.4 Start-up time
   VBP carries the gates of 167 unit sources, about 1040 um2. The master is
   fed 2 uA (1.5 uA at -20 C) and settles within the 10 us ramp. The
   cascodes stay under 1 um2 each so that VBPC is light, and VBPC has a
   0.6 pF capacitor to VSS so that it rises from below. The output settles
   3.69 us after the end of the ramp at slow, the worse of codes 1 and 127
   (startup bench, slow, extracted array, CI run of 2026-12-21).

3.5 Mirror matching against loop speed
   Each branch copies SUM through its own source stack, so a threshold
   mismatch of about 1 mV between the input stack and a branch's stack
   (7 x 25 / 0.18 um, 31.5 um2) gives a gain error of about 4% at code 1,
   in weak inversion, and less at full scale, where the sources approach
   IC 1 at slow. The gain then drifts along the codes and the branch's INL
   bows: a Monte Carlo of two stacks at ss and -20 C moves the ratio at
   4.7 uA against 37 nA with a sigma of 1.21%, about 0.4 LSB of INL a
   sigma. Twice the gate area halves that, but doubles the mirror gate's
   capacitance, which the SUM loop's code-step settling at slow (4.95 us,
   limit 5 us) cannot take without new compensation (design failures,
   3.12). The sign-off draw at slow reaches 1.005 LSB on one branch of one
   sample (linearity, extracted array, CI run of 2026-12-21).

3.6 Start-up overshoot
   At slow the reference starts near the end of the supply ramp, when the
   mirror gate is still low. The array's full current then charges SUM and
   the bit lines to within 0.1 V of VDD (0.98 V at 9.2 us, code 127), which
   takes the array's switches and cascodes out of saturation, and the OTA,
   at its rail, raises the mirror gate past its final value while the
   mirror draws that charge back out. The output overshoots once to 2.8
   times its final current (13.2 uA at 9.7 us), carries 2.8 pC above its
   final value and stays above 110% for 1.1 us, until 0.5 us after the ramp
   ends (startup bench, slow, extracted array, code 127, a run of the
   same circuit before the CI run; the CI run gives a peak of 2.84 times). The receiver is
   powering up over the same ramp, so the pulse is harmless to it; the
   loop itself does not ring, and the output settles within 10% 3.69 us
   after the ramp.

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
0.1 us or less, held by a source of breakpoints in the harness. The trim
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
