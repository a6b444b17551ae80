// ==============================================================================
// macro_stub.sv : behavioural macro stand-in with sense and hold faults
// ==============================================================================

`timescale 1ns / 1ps

module macro_stub (
    input  wire        CLK,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire [1:0]  RSEL,
    output reg  [15:0] Q
);

    localparam time ACCESS = 150;

    reg [15:0] memory [16];
    reg [3:0]  pass_mask;
    int        dead_word;
    int        flip_after;
    int        reads;
    bit        leaky_q;

    // ---------------------------------------------------------------------------
    // Faults from plusargs
    // ---------------------------------------------------------------------------
    // PASS_MASK bit k - 1 is set where reads at k = RSEL + 1 are correct.
    // DEAD_WORD reads 0x0000, LEAKY_Q makes Q follow each write, and every
    // read after the first FLIP_AFTER returns inverted data.

    initial begin
        pass_mask  = 4'hF;
        dead_word  = -1;
        flip_after = -1;
        reads      = 0;
        leaky_q    = $test$plusargs("LEAKY_Q");
        void'($value$plusargs("PASS_MASK=%h", pass_mask));
        void'($value$plusargs("DEAD_WORD=%d", dead_word));
        void'($value$plusargs("FLIP_AFTER=%d", flip_after));
        Q = 16'h0000;
    end

    // ---------------------------------------------------------------------------
    // Access on the falling edge
    // ---------------------------------------------------------------------------

    always @(negedge CLK) begin
        if (CE && WE) begin
            memory[A] <= D;
            if (leaky_q)
                Q <= #ACCESS D;
        end else if (CE) begin
            reg [15:0] word;
            word = (A == dead_word) ? 16'h0000 : memory[A];
            if (!pass_mask[RSEL])
                word = word ^ 16'h0FF0;
            if (flip_after >= 0 && reads >= flip_after)
                word = ~word;
            reads = reads + 1;
            Q <= #ACCESS word;
        end
    end

endmodule
