// =============================================================================
// argbiasdac_model.va  --  code-to-current model of argbiasdac
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module argbiasdac_model(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, CODE0, CODE1,
                        CODE2, CODE3, CODE4, CODE5, CODE6, TEST, SEL0, SEL1,
                        IOUTA, IOUTB, IOUTC, PAD, DUMP);

    inout VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, CODE0, CODE1, CODE2, CODE3;
    inout CODE4, CODE5, CODE6, TEST, SEL0, SEL1, IOUTA, IOUTB, IOUTC, PAD, DUMP;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, CODE0, CODE1, CODE2, CODE3;
    electrical CODE4, CODE5, CODE6, TEST, SEL0, SEL1, IOUTA, IOUTB, IOUTC, PAD, DUMP;

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------

    parameter real i0     = 50e-9   from [0:inf);    // bit currents (A)
    parameter real i1     = 100e-9  from [0:inf);
    parameter real i2     = 200e-9  from [0:inf);
    parameter real i3     = 400e-9  from [0:inf);
    parameter real i4     = 800e-9  from [0:inf);
    parameter real i5     = 1.6e-6  from [0:inf);
    parameter real i6     = 3.2e-6  from [0:inf);
    parameter real gain_a = 1.0     from [0:inf);    // sink over SUM current
    parameter real gain_b = 1.0     from [0:inf);
    parameter real gain_c = 1.0     from [0:inf);
    parameter real g_rel  = 0.0;                     // relative change per volt
    parameter real v_ref  = 0.6;                     // output voltage of gain_x
    parameter real iq     = 4.9e-6  from [0:inf);    // bias current at code 0

    // Logic inputs pass through a smooth step at VDD/2 and the outputs fall
    // off below a few tens of mV, because OpenVAF has no event functions and
    // an open pin must still find an operating point.
    parameter real v_logic = 20e-3  from (0:inf);
    parameter real v_knee  = 30e-3  from (0:inf);

    real half, b0, b1, b2, b3, b4, b5, b6, test_on, sel0, sel1;
    real pick_a, pick_b, pick_c;
    real i_sum, i_dump, i_a, i_b, i_c, i_pad_a, i_pad_b, i_pad_c;

    analog function real logic_level;
        input v, threshold, width;
        real v, threshold, width;
        logic_level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog function real sink;
        input current, gain, slope, v, v_at, knee;
        real current, gain, slope, v, v_at, knee;
        sink = gain * current * (1.0 + slope * (v - v_at)) * tanh(max(v, 0.0) / knee);
    endfunction

    analog begin

        // code and mode decode
        half    = 0.5 * V(VDD, VSS);
        b0      = logic_level(V(CODE0, VSS), half, v_logic);
        b1      = logic_level(V(CODE1, VSS), half, v_logic);
        b2      = logic_level(V(CODE2, VSS), half, v_logic);
        b3      = logic_level(V(CODE3, VSS), half, v_logic);
        b4      = logic_level(V(CODE4, VSS), half, v_logic);
        b5      = logic_level(V(CODE5, VSS), half, v_logic);
        b6      = logic_level(V(CODE6, VSS), half, v_logic);
        test_on = logic_level(V(TEST, VSS), half, v_logic);
        sel0    = logic_level(V(SEL0, VSS), half, v_logic);
        sel1    = logic_level(V(SEL1, VSS), half, v_logic);

        // branch at the pad in test mode: 00 A, 01 B, 10 C, 11 none
        pick_a = test_on * (1.0 - sel1) * (1.0 - sel0);
        pick_b = test_on * (1.0 - sel1) * sel0;
        pick_c = test_on * sel1 * (1.0 - sel0);

        // array current, steered into SUM or DUMP
        i_sum  = b0 * i0 + b1 * i1 + b2 * i2 + b3 * i3 + b4 * i4 + b5 * i5 + b6 * i6;
        i_dump = i0 + i1 + i2 + i3 + i4 + i5 + i6 - i_sum;

        // branches, each at its own pin or at the pad
        i_a     = sink(i_sum, gain_a, g_rel, V(IOUTA, VSS), v_ref, v_knee);
        i_b     = sink(i_sum, gain_b, g_rel, V(IOUTB, VSS), v_ref, v_knee);
        i_c     = sink(i_sum, gain_c, g_rel, V(IOUTC, VSS), v_ref, v_knee);
        i_pad_a = sink(i_sum, gain_a, g_rel, V(PAD, VSS), v_ref, v_knee);
        i_pad_b = sink(i_sum, gain_b, g_rel, V(PAD, VSS), v_ref, v_knee);
        i_pad_c = sink(i_sum, gain_c, g_rel, V(PAD, VSS), v_ref, v_knee);

        I(IOUTA, VSS) <+ (1.0 - pick_a) * i_a;
        I(IOUTB, VSS) <+ (1.0 - pick_b) * i_b;
        I(IOUTC, VSS) <+ (1.0 - pick_c) * i_c;
        I(PAD, VSS)   <+ pick_a * i_pad_a + pick_b * i_pad_b + pick_c * i_pad_c;

        // supply: bias, the mirror's input and the steered-off bits
        I(VDD, VSS)  <+ iq + i_sum;
        I(VDD, DUMP) <+ i_dump;
    end

endmodule
