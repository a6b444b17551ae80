// ==============================================================================
// macro_model.sv : behavioural macro with a replica read limit
// ==============================================================================

`timescale 1ns / 1ps

module macro_model (
    input  wire        CLK,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    input  wire [1:0]  RSEL,
    output reg  [15:0] Q
);

    // Read access limit of the specification, so Q settles 200 ns before the
    // rising edge that takes it at 1 MHz.
    localparam time ACCESS = 300;

    // ---------------------------------------------------------------------------
    // State and bench controls
    // ---------------------------------------------------------------------------
    // Bit k - 1 of pass_mask is set where reads with k = RSEL + 1 active
    // dummies are correct. A read outside the mask leaves every line above
    // VREF, so each stored one reads as zero.

    reg [15:0] memory [16];
    reg [3:0]  pass_mask;
    int        pin_errors;
    int        reads;
    int        writes;

    initial begin
        pass_mask  = 4'b1111;
        pin_errors = 0;
        reads      = 0;
        writes     = 0;
        Q          = 16'hxxxx;
    end

    function automatic bit known(input logic [31:0] value);
        return ^value !== 1'bx;
    endfunction

    // ---------------------------------------------------------------------------
    // Access on the falling edge
    // ---------------------------------------------------------------------------
    // An unknown pin that the access uses counts as a pin error and spoils
    // what the access touches.

    always @(negedge CLK) begin
        if (!known(CE)) begin
            pin_errors++;
            Q <= #ACCESS 16'hxxxx;
        end else if (CE && !known({WE, A, RSEL})) begin
            pin_errors++;
            Q <= #ACCESS 16'hxxxx;
        end else if (CE && WE) begin
            if (!known(D))
                pin_errors++;
            memory[A] = D;
            writes++;
        end else if (CE) begin
            reads++;
            if (pass_mask[RSEL])
                Q <= #ACCESS memory[A];
            else
                Q <= #ACCESS 16'h0000;
        end
    end

endmodule
