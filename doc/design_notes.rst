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
70 / 0.9 um, and each segment is five instances of two fingers (section
3.5.1).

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
   CI run of 1340237, and the same with the stacks' instances of section
   3.5.1 at commit f72f5cf). The margins come from five segments of 70 um in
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
   stack of five 70 um segments leaks about 29 nA at VGS = 0 with its drain
   at 0.18 V at fast (stack pair record, section 3.5.1), but the pedestal
   keeps every stack at 3.2 LSB or more, so the mirror gate never falls to
   VSS and the leakage is only part of the regulated current. The first
   three steps lie within 0.103 LSB of the endpoint LSB on every mismatch
   sample (row low_codes, worst at slow sample 14, runs at commit
   f72f5cf).

3.4 Start-up time
   VBP carries the gates of 167 unit sources, about 1040 um2. The master is
   fed 2 uA (1.5 uA at -20 C) and settles within the 10 us ramp. The
   cascodes stay under 1 um2 each so that VBPC is light, and VBPC has a
   0.6 pF capacitor to VSS so that it rises from below. The output settles
   4.70 us after the end of the ramp at slow, code 1 being the later (row
   startup, run at commit f72f5cf). The stacks' instances of section 3.5.1
   added 0.22 pF on the mirror gate and 0.69 us here, from 4.01 us in the
   CI run of 1340237.

3.5 Mirror matching against loop speed
   Each branch copies SUM through its own source stack, and the threshold
   mismatch between the input stack and a branch's stack gives a gain error
   that is largest in weak inversion at low codes and smaller at full
   scale, so each branch's INL bows along the codes. The first cut's stacks
   of 31.5 um2 left INL at 1.005 LSB on one sample (design failures, 3.12).
   Every stack now has 63 um2 of gate, which halves the threshold term and
   cuts the full-scale IC to a quarter, and a fourth stack, branch C's,
   shares the gate. The gate then carried 1.95 pF at slow and low codes and
   2.3 pF at full scale (AC at the gate of the four stacks, schematic),
   about 2.8 times the first cut's, which scaled by gate area is near
   0.7 pF. The stacks' five instances a segment (section 3.5.1) add the
   kit's outer fringe of every instance, 0.22 pF more in all.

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
   stability bench, with the stacks of section 3.5.1 (runs at commit
   f72f5cf, schematic blocks and the extracted array).

   ====== ==== ======== ======= ================ ========= ============
   Corner Code gm_in    C_g     Second pole,     Crossover Phase margin
                                hand estimate
   ====== ==== ======== ======= ================ ========= ============
   slow   1    5.6 uS   2.17 pF 360 kHz          231 kHz   66.8 deg
   slow   127  150 uS   2.52 pF 9.1 MHz          989 kHz   85.0 deg
   fast   1    7.7 uS   2.32 pF 490 kHz          449 kHz   68.5 deg
   fast   127  230 uS   2.62 pF 12.8 MHz         2.00 MHz  100.0 deg
   ====== ==== ======== ======= ================ ========= ============

   At tt the margin is 62.6 deg at code 1 (306 kHz) and 90.6 deg at code
   127. With one instance a segment it was 69.2 and 82.8 deg at slow and
   64.1 and 86.4 deg at tt (CI run of 1340237), and at ss with bcs
   passives, where the first cut had 43 deg, it was 54.4 deg (section 7). Because the stacks never leave regulation, code 0
   is no longer a dead state: the first step carries neither the OTA's
   offset nor the keeper's current (design review, finding 24), and code 0
   at fast no longer depends on the stacks' leakage. At slow the offset at
   code 0 is mostly the mismatch of a branch's pedestal source against the
   input's, and at fast it is set by the gate drive (section 3.5.2). The
   pedestal costs 0.64 uA of supply current at tt (row iq, 5.46 uA at tt)
   and about 0.1% of the swing row, and its sources are 0.5 / 4 um at
   m = 16 for their output resistance.

   After a step from 127 to 0 the input stack still sinks full scale, SUM
   falls to VSS, and with the larger gate the pins went negative for some
   microseconds. An NMOS clamp from VDD to SUM, biased by a replica on VSUM
   four times its size, turns on once SUM falls about 40 mV below VSUM,
   and half of its current pulls the gate down. The gate then falls only
   while the input stack sinks more than the array gives, and the pull-down
   stops by itself. In regulation the clamp carries about 2.5 nA, a
   constant part of the pedestal. Code steps settle within 4.92 us at slow,
   the step from 0 to 127 being the longest, 3.33 us at tt and 1.95 us at
   fast (row code_step, runs at commit f72f5cf, against 4.71, 3.27 and
   1.85 us with one instance a segment), and INL is at most 0.464 LSB
   on the sign-off draw (0.578 LSB before).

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

3.5.1 Branch match
   Branches A, B and C are specified 1:1, and each copies SUM through a
   stack of its own. The full-scale mismatch of two branches is therefore
   the current ratio of their two stacks at one gate and drain voltage,
   while the input stack's own error is common to every branch and cancels.
   The kit draws every mismatch term for each instance. The threshold
   (3.9 mV um) and current factor (0.5% um) terms are divided by the square
   root of the instance's area, but the width (4 nm) and length (2 nm) draws
   are not, and all fingers of one instance share them. In weak inversion a
   stack of equal segments acts as one device that follows the mean
   threshold and the mean length of its N instances, so one stack of area
   WL moves with

   .. code-block:: text

      sigma_I / I = sqrt( (gm/I x 3.9 mV um)^2 / WL + (0.5 % um)^2 / WL
                          + (4 nm / W_i)^2 / N + S_L^2 / N )

   where W_i is one instance's width and S_L is the current that 2 nm more
   on every segment takes away at a fixed gate. Two stacks
   differ by sqrt(2) times this. The stack pair record measures gm/I and S_L
   of each geometry and the sigma of the ratio of two stacks over 80
   samples, both drains at 0.18 V, the first stack at full scale with its
   pedestal (``make records-stack-pair``, run at commit 6c37f5e, kit devices
   on ideal sources). At slow (ss, -20 C, 4.78 uA) gm/I is 32 /V and
   S_L is 5.0% at L 0.18 um, 3.2% at 0.225 um, 1.7% at 0.3 um, 0.7% at
   0.45 um and 0.14% at 0.9 um. The following table gives each term for a
   pair of stacks at slow beside the record's sigma. Each stack is named by
   its segment, the number of segments and the instances a segment, and N
   counts the instances of one stack.

   ============================== === ===== ========= ====== ===== ====== ========= ======
   Stack (W / L of a segment)     N   WL    Threshold Factor Width Length Kit terms Record
                                      um2   %         %      %     %      %         %
   ============================== === ===== ========= ====== ===== ====== ========= ======
   70 / 0.18, five, one each      5   63    2.22      0.09   0.00  3.18   3.89      4.19
   70 / 0.18, five, one a finger  50  63    2.22      0.09   0.01  1.01   2.44      2.58
   70 / 0.18, five, two fingers   25  63    2.22      0.09   0.01  1.42   2.64      2.47
   98 / 0.18, five, one a finger  70  88    1.94      0.08   0.01  0.88   2.13      2.29
   70 / 0.225, four, one a finger 40  63    2.27      0.09   0.01  0.71   2.38      2.71
   70 / 0.3, three, one a finger  30  63    2.32      0.09   0.01  0.44   2.36      2.36
   70 / 0.45, two, one each       2   63    2.37      0.09   0.01  0.71   2.47      2.49
   70 / 0.45, two, one a finger   20  63    2.37      0.09   0.02  0.22   2.38      2.53
   70 / 0.9, one                  1   63    2.40      0.09   0.01  0.19   2.41      2.41
   70 / 0.9, one a finger         10  63    2.40      0.09   0.03  0.06   2.40      2.60
   ============================== === ===== ========= ====== ===== ====== ========= ======

   The threshold term sets a floor near 2.2% for 63 um2 at this IC, and
   what today's five instances add is the length term. Eighty samples
   estimate a sigma only to about 8% (one sigma), which accounts for the
   gaps between the two last columns. The nominal figures that the remedies trade against come
   from the same record and are given in the following table: the gate
   voltage at full scale at slow and fast, at code 0 (the pedestal alone)
   at fast, and the leakage at VGS = 0 at fast. They depend on the
   geometry alone, while the gate capacitance also depends on the
   instances: at slow and 417 mV a stack of five instances of 70 / 0.18 um
   has 0.38 pF, of 25 instances of two fingers 0.44 pF, and of 50 single
   fingers 0.50 pF.

   ============================== ========= ========= ========= ========
   Stack (W / L of a segment)     Gate,     Gate,     Gate,     Leakage,
                                  slow      fast      code 0,   fast
                                                      fast
   ============================== ========= ========= ========= ========
   70 / 0.18, five (today)        417 mV    248 mV    90 mV     29 nA
   98 / 0.18, five                407 mV    233 mV    76 mV     41 nA
   70 / 0.225, four               382 mV    212 mV    58 mV     61 nA
   70 / 0.3, three                346 mV    178 mV    27 mV     129 nA
   70 / 0.45, two                 308 mV    144 mV    -4 mV     280 nA
   70 / 0.9, one                  264 mV    108 mV    -38 mV    670 nA
   ============================== ========= ========= ========= ========

   Longer segments buy little, because the threshold term stays, and they
   cost leakage and gate voltage at fast. With 0.45 or 0.9 um a stack leaks
   more than the 250 nA pedestal at VGS = 0, so code 0 would need the gate
   below VSS. With 0.225 or 0.3 um the gate at code 0 and fast falls from
   90 mV to 58 or 27 mV, further into the range where the OTA's pull-down
   leaves saturation and the offset at code 0 grows (section 3.5.2). A
   wider stack (98 um, 88 um2) reaches 2.13% by the kit's terms, but its
   gate is 40% larger, and by the rule of section 3.5 the pedestal would
   have to grow with it, about 0.26 uA more at tt against iq's margin of
   0.54 uA. The length draw
   is therefore spread over more instances at today's geometry, which keeps
   the gate voltage, the leakage, the pedestal and the stack margins. One
   instance a finger would reach 2.44%, but the kit counts its outer fringe
   capacitance once an instance, which adds 0.12 pF a stack and took the
   code step from 0 to 127 to 5.16 us at slow (design failures, 3.17).
   Each segment is therefore five instances of two fingers (14 / 0.18 um,
   ng = 2), 25 a stack and 100 in all, which add 0.05 pF a stack. The pair
   sigma falls from 4.19% to 2.47% at slow, 1.98% at tt and 1.61% at fast
   in the record, and to 2.64%, 2.13% and 1.72% by the kit's terms. By the
   kit's terms, 2.5% at slow needs one instance a finger (2.44%), and with
   it a pedestal a quarter larger (about 0.16 uA more at tt) or more OTA
   current for the step from 0 to 127, which belongs to the gate drive's
   next change. VBNC's replica stays as it is, because the stacks' nominal
   gate voltage, leakage and drain voltages do not change with the
   instances.

   On the whole circuit, the following table gives the rows that the
   change could move, with the stacks of five instances a segment (runs at
   commit f72f5cf), beside the stacks of one instance a segment (CI run of
   1340237, design review finding 32 for branch match, and runs at 459dc89
   for code_step, stability and startup at slow). Every run has schematic
   blocks and the extracted array, and the sign-off draw of 20 samples
   where a row has samples.

   ============ ========== ====== ====== ====== ========================
   Row          Limit      tt     slow   fast   One instance a segment,
                                                tt, slow, fast
   ============ ========== ====== ====== ====== ========================
   inl          1 LSB      0.332  0.417  0.464  0.578 at the worst corner
   dnl          0.7 LSB    0.331  0.446  0.256  0.421 at the worst corner
   low_codes    0.3 LSB    0.068  0.103  0.101  0.107 at fast
   branch_match 12 %       5.36   6.71   4.33   8.0, 10.3, 6.4
   stack_margin 30 mV             32.3          32.3 at slow
   stability    45 deg     62.6   66.8   68.5   64.1, 69.2, 68.9
   code_step    5 us       3.33   4.92   1.95   3.27, 4.71, 1.85
   startup      5 us       2.01   4.70   1.42   4.01 at slow
   swing        2 %               0.92          0.92 at slow
   ============ ========== ====== ====== ====== ========================

   The row branch_match judges the largest full-scale mismatch between two
   branches, over the mean of the two, on every sample. Between two pins
   the pedestal raises the stacks' sigma by (I_FS + I_ped) / I_FS, so the
   larger of the kit's terms and the record gives 2.18%, 2.71% and 1.77%
   at tt, slow and fast. The worst of three branches is their range, and
   for three normal draws of sigma s the range passes 6.09 s with a chance
   of 5e-5, so that the worst of 20 samples passes it on about one draw in
   a thousand. That is 4.30 times the pair sigma: 9.4%, 11.7% and 7.6%.
   The limit is therefore 12%, set by slow. On the sign-off draw (CI on a
   clean clone of commit 2425237, 2026-12-22) the worst is 6.08%, 7.59%
   and 4.84%, and the pairs of the three branches give an rms of 2.28%,
   2.85% and 1.82%. On the two draws that CI does not use (``make
   linearity-draws``, seeds 3 and 5, run on commit 906799a, 80 of 80 runs
   finished) the worst is 7.38% and 7.02% at slow and 4.69% and 4.42% at
   fast, and the pairs give 2.94% and 2.60% at slow and 1.90% and 1.68% at
   fast, with INL at most 0.530 LSB and DNL at most 0.434 LSB.

3.5.2 Offset at code 0
   At code 0 the input stack sinks the pedestal and whatever else flows
   into SUM, and every branch copies it and returns only its own pedestal.
   The offset path record reads each current at code 0 with no mismatch,
   given in the following table (``make records-offset-path``, run on
   commit 2425237 on 2026-12-22, schematic blocks and the extracted
   array).

   ====== ====== ====== ======== ====== ====== ====== ======== ====== ====== =========
   Corner Offset Input  Pedestal Clamp  Keeper Stack  Pedestal VSUM   Gate   Pull-down
          at A   stack  in                     A      at A     less          margin
                                                               SUM
          nA     nA     nA       nA     nA     nA     nA       mV     mV     mV
   ====== ====== ====== ======== ====== ====== ====== ======== ====== ====== =========
   tt     6.1    141.9  136.7    4.4    0.8    142.4  136.3    5.0    197    38
   slow   2.6    102.0  99.8     1.9    0.3    102.2  99.6     2.5    307    170
   fast   24.2   219.0  198.2    17.9   2.9    222.3  197.5    20.7   83     -93
   ====== ====== ====== ======== ====== ====== ====== ======== ====== ====== =========

   At fast the mirror gate sits at 83 mV at code 0, and the top segment of
   the OTA's output pull-down (XM34) is 93 mV short of its saturation
   voltage. Its current falls below that of the OTA's diode, and the OTA
   balances with SUM 20 mV below VSUM. The SUM clamp, which engages fully
   at 40 mV below VSUM, then carries 17.9 nA into SUM and the keeper
   another 2.9 nA, so the input stack sinks 20.8 nA beyond its pedestal,
   which every branch copies. Branch A's stack, whose cascode drain sits at
   0.6 V against SUM's 0.27 V, carries 3.4 nA (1.5%) more than the input
   stack, and the two pedestals differ by 0.7 nA. Together these give the
   24.2 nA at IOUTA. The stacks' own leakage at VGS = 0 (29 nA) is not on
   the path, since the gate never reaches VSS. At tt and slow the
   pull-down stays saturated and the same terms give 6.1 and 2.6 nA. Over
   the sign-off draw (CI on a clean clone of commit 2425237) the offset at
   fast has a mean of 23.6 nA and a worst of 53.5 nA. A gate drive
   whose pull-down stays saturated down to the gate's code-0 level at fast
   would remove the clamp's and the keeper's share.

3.6 Start-up overshoot
   At slow the reference starts near the end of the supply ramp, when the
   mirror gate is still low. The array's full current then charges SUM and
   the bit lines to near VDD, which takes the array's switches and
   cascodes out of saturation, and the OTA, at its rail, raises the mirror
   gate past its final value while the mirror draws that charge back out.
   At code 127 the output peaks at 3.20 times its final current at slow,
   2.76 at tt and 1.72 at fast (startup bench, CI on a clean clone of
   commit 2425237).
   Before the loop takes over, each pin sources its branch's pedestal,
   about 0.1 uA, and at code 1 the peak then reaches 20 times the final
   39 nA at slow, once, before the output settles 4.23 us after the ramp.
   The receiver is powering up over the same ramp.

   While the supply is still at 0 V, a receiver that already holds its pin
   at 0.6 V drives the branch node through the PMOS of the mux's normal
   gate, and the drain junctions of the branch's pedestal PMOS conduct into
   the unpowered supply: about 8.5 uA a pin at tt and 16 uA at ff and
   85 C, against 20 nA to 1.4 uA with the mux alone. The startup bench's
   peaks of code 1 at tt and fast (159 and 169 times the final current)
   are this current at time zero. It stops once VDD rises above the pins,
   and the startup testbench therefore also prints the peak from VDD at
   0.7 V on, which is the loop's own.

3.7 Power-down
   With EN low every bias line is held at the rail from which it settles
   at power-up, so that a wake-up moves each line the way a power-up does.
   The lines fed from PMOS diodes (VBP, IREF_CB, IBOTA, and the
   reference's VPG and VPC) go to VDD, and those of NMOS diodes and the
   nodes below them (VGN, VNC, the start-up node SU, VBNC, VSUM, nref,
   VBPC, the mirror gate, SUM, and the OTA's d1 and pull-up aid node wu)
   go to VSS. The pull-down aid's node wd goes to VDD, where it keeps its
   aid off. Two branches would otherwise carry current into a clamp. The
   start-up's sense device MSU1 sees VNC at VSS and would pull SU up
   against SU's clamp, and the VBPC replica would conduct from VDD into
   VBPC's clamp, so each has a PMOS in series (MSUE and MSE) that is off
   while EN is low. Every block that EN controls has its own inverter.

   The following table gives each clamp's current at full scale with EN
   low, which is the leakage that it holds its line against, and with EN
   high, which is the leakage that it adds to its working line (clamp
   leakage record, ``make records-clamp-leakage``, at tt and at ff, 1.32 V
   and 85 C, schematic).

   ====== ===== ======= ========== ============ ========= ===========
   Block  Clamp Line    Asleep, tt Asleep, fast Awake, tt Awake, fast
   ====== ===== ======= ========== ============ ========= ===========
   ref    MCDAC VBP     4.69 nA    49.3 nA      0.004 nA  0.31 nA
   ref    MCPG  VPG     3.79 nA    70.4 nA      0.002 nA  0.19 nA
   ref    MCPC  VPC     0.47 nA    12.8 nA      0.002 nA  0.19 nA
   ref    MCNC  VNC     0.14 nA    1.38 nA      0.07 nA   4.43 nA
   ref    MCSU  SU      0.08 nA    1.01 nA      0.007 nA  0.53 nA
   ref    MCGN  VGN     0.07 nA    0.68 nA      0.05 nA   2.95 nA
   bias   MCPC  VBPC    2.39 nA    14.9 nA      0.08 nA   4.99 nA
   bias   MCCB  IREF_CB 0.42 nA    8.11 nA      0.002 nA  0.19 nA
   bias   MCOT  IBOTA   0.28 nA    6.41 nA      0.002 nA  0.19 nA
   bias   MCNC  VBNC    0.09 nA    0.88 nA      0.07 nA   4.00 nA
   bias   MCSM  VSUM    0.08 nA    0.79 nA      0.07 nA   3.95 nA
   bias   MCRF  nref    0.08 nA    0.74 nA      0.05 nA   3.38 nA
   mirror MCSM  SUM     1.94 nA    20.8 nA      0.07 nA   4.05 nA
   mirror MCNG  gate    0.08 nA    1.51 nA      0.06 nA   3.75 nA
   mirror MCD1  d1      0.07 nA    1.29 nA      0.06 nA   3.52 nA
   mirror MCWU  wu      0.08 nA    0.72 nA      0.02 nA   0.78 nA
   mirror MCWD  wd      0.02 nA    0.62 nA      0.001 nA  0.09 nA
   ====== ===== ======= ========== ============ ========= ===========

   The supply then draws 20.2 nA at tt and 313 nA at fast. Most of it is
   the subthreshold leakage of the wide NMOS devices with their gates at
   VSS under the lines that the clamps hold at VDD: the 8x device under
   VPG (70 nA at fast), the reference's 2 uA output under VBP (49 nA), and
   the branch stacks under the pins. Each pin then carries 0.46 nA at tt
   and 26.6 nA at fast into its cut stack. The row sleep_iq binds at the
   typical corner, where the budget of 50 nA is met with a margin of two,
   and the fast figure is printed. Awake, an NMOS clamp adds up to 4 nA of
   leakage to its line at fast. On SUM that current bypasses the input
   stack and lowers every branch by 4 nA (0.05 LSB), and on the
   mirror gate it is absorbed by the OTA.

3.8 Wake-up
   When EN rises the reference restarts through its start-up circuit, as
   at power-up, and every line then settles from its clamp. VBP carries
   about 10.4 pF of gate and wiring and falls 0.52 to 0.60 V on the
   master's 2 uA feed, helped by the reference's own start-up, which pulls
   its outputs harder than their final current for about 0.5 us. The
   following table gives the time after EN rises at which each line stays
   within 2% of its swing, and the output within 10% of its final value,
   for the first wake-up after a supply ramp with EN low at slow
   (schematic with the extracted array, on the circuit of commit 906799a,
   run outside CI with steps of at most 20 ns). For the same wake-up the
   wake testbench in CI, with its own step limit, gives 7.38 us and a peak
   of 22.4 at code 1 (CI on a clean clone of commit 2425237); the
   difference from the table's 9.02 us was not traced.

   ====================== ============== ==============
   Line or output         Code 1         Code 127
   ====================== ============== ==============
   VGN, the reference     1.91 us        1.90 us
   IREF_CB                1.89 us        1.88 us
   nref                   2.13 us        2.12 us
   IBOTA                  1.61 us        1.64 us
   VBP                    2.11 us        4.90 us
   VBNC                   5.62 us        4.92 us
   VSUM                   6.26 us        4.85 us
   mirror gate            6.02 us        4.88 us
   output within 10%      9.02 us        4.90 us
   output peak over final 20.7 at 5.4 us 3.45 at 4.8 us
   ====================== ============== ==============

   The bias is ready about 2.1 us after EN at slow. The time after that,
   and the peak, belong to the mirror. The pedestal and the array reach
   SUM before the mirror gate is up, SUM winds up towards VDD, and the
   OTA's pull-up aid raises the gate past its level before SUM comes back
   (design review, finding 35). VBNC and VSUM settle last because the
   keeper draws VSUM towards SUM while SUM is away from it, and the
   stacks' drains follow. VBPC rises from VSS over about 16 us, which
   changes no current, since the array's cascodes then work as switches
   and their sources stay saturated. So the circuit misses wake_up and
   wake_peak (figures in the datasheet, section 7). Three ways of keeping
   SUM from winding up were built and run: an upper clamp on SUM with a
   floor under the gate, the mirror diode-connected until a latched ready
   signal, and the two chosen by the code's MSBs (design failures, 7.2 to
   7.4). The diode met both rows at code 127 at every corner, but none met
   them at code 1, where the mirror's own loop must close a gap of tens of
   millivolts on 2.3 pF of gate with 160 nA. A boost that sank an
   amplified deficit of a replica master unit from VBP brought VBP within
   2% in 2.3 us at slow, but it stayed on in regulation at fast, where it
   raised the full scale with the supply (design failures, 7.6). The
   circuit keeps the clamps, and the two rows are listed as missed.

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
at a quarter (design failures, 3.15). With the stacks of five instances a
segment (section 3.5.1), slow_bcs gives a start-up of 4.64 us, 53.1 deg
and a code step of 3.44 us (startup, stability and codestep at commit
f72f5cf). The other crossing rows were not run again.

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
