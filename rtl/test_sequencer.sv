// =============================================================================
// test_sequencer.sv  --  test-mode code and branch stepper
// =============================================================================

`timescale 1ns / 1ns

module test_sequencer (
    input  logic       tclk,
    input  logic       trst_n,
    input  logic       test,
    input  logic       walk,
    input  logic [6:0] code_in,
    output logic [6:0] code,
    output logic [1:0] sel,
    output logic       done
);

    // -------------------------------------------------------------------------
    // Reset synchronizer
    // -------------------------------------------------------------------------
    // trst_n clears the stepper at once, but its release passes two flops, so
    // the first two rising edges of tclk after trst_n rises are consumed and
    // never advance the stepper. A tester gives those two edges with test low
    // before it raises test.

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge tclk or negedge trst_n)
        if (!trst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Stepper
    // -------------------------------------------------------------------------
    // The stepper is cleared by the clock while test is low, so test must stay
    // low across a rising edge of tclk before it rises for a fresh sweep.

    localparam logic [1:0] BRANCH_A = 2'd0;
    localparam logic [1:0] BRANCH_C = 2'd2;

    logic [1:0] branch;
    logic [6:0] step;
    logic       finished;
    logic [6:0] last_step;

    assign last_step = walk ? 7'd8 : 7'd127;

    always_ff @(posedge tclk or negedge reset_n)
        if (!reset_n) begin
            branch   <= BRANCH_A;
            step     <= 7'd0;
            finished <= 1'b0;
        end else if (!test) begin
            branch   <= BRANCH_A;
            step     <= 7'd0;
            finished <= 1'b0;
        end else if (!finished) begin
            if (step < last_step)
                step <= step + 7'd1;
            else if (branch != BRANCH_C) begin
                branch <= branch + 2'd1;
                step   <= 7'd0;
            end else
                finished <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Walk decode
    // -------------------------------------------------------------------------
    // Steps above 8 show full scale, so a change of walk in mid-sweep still
    // gives a defined code.

    logic [6:0] walk_code;

    always_comb
        if (step == 7'd0)
            walk_code = 7'd0;
        else if (step < 7'd8)
            walk_code = 7'd1 << (step - 7'd1);
        else
            walk_code = 7'd127;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign code = !test ? code_in : walk ? walk_code : step;
    assign sel  = test ? branch : BRANCH_A;
    assign done = test & finished;

endmodule
