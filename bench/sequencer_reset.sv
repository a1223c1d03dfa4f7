// =============================================================================
// sequencer_reset.sv  --  test sequencer outputs after reset from unknown
// =============================================================================

`timescale 1ns / 1ns

module sequencer_reset;

    logic       tclk, trst_n, test, walk;
    logic [6:0] code_in;
    logic [6:0] code;
    logic [1:0] sel;
    logic       done;

    int unknown_bits = 0;
    int checked_bits = 0;

    test_sequencer dut (.*);

    // -------------------------------------------------------------------------
    // Output check
    // -------------------------------------------------------------------------

    task automatic check(input string label);
        logic [9:0] outputs;
        outputs = {code, sel, done};
        foreach (outputs[bit_index]) begin
            checked_bits++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown_bits++;
        end
        $display("%-34s code %b  sel %b  done %b", label, code, sel, done);
    endtask

    task automatic clock_edge;
        #40 tclk = 1'b1;
        #50 tclk = 1'b0;
        #10;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // Every input is unknown until trst_n is asserted. Every output bit is
    // checked once the inputs are defined, with test high wherever the
    // stepper's own state is shown.

    initial begin
        tclk    = 1'bx;
        trst_n  = 1'bx;
        test    = 1'bx;
        walk    = 1'bx;
        code_in = 'x;
        #400;

        // reset asserted, no clock
        trst_n = 1'b0;
        #100;
        tclk    = 1'b0;
        test    = 1'b0;
        walk    = 1'b0;
        code_in = 7'd0;
        #100 check("reset, test low");
        test = 1'b1;
        #100 check("reset, test high");
        walk = 1'b1;
        #100 check("reset, test high, walk high");

        // release with test low, two edges, then test high
        test = 1'b0;
        walk = 1'b0;
        #100 trst_n = 1'b1;
        clock_edge();
        check("first edge after release");
        clock_edge();
        test = 1'b1;
        #10 check("second edge, test high");
        clock_edge();
        check("third edge");

        $display("reset_unknown_bits = %0d", unknown_bits);
        $display("reset_bits_checked = %0d", checked_bits);
        $finish;
    end

endmodule
