// ==============================================================================
// startup_controller.sv : replica calibration and user port hand-over
// ==============================================================================

module startup_controller (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:0] Q,

    input  logic        USER_CE,
    input  logic        USER_WE,
    input  logic [3:0]  USER_A,
    input  logic [15:0] USER_D,

    output logic        CE,
    output logic        WE,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [1:0]  RSEL,
    output logic        CAL_DONE,
    output logic        CAL_FAIL
);

    // ---------------------------------------------------------------------------
    // Check word and cycle sequence
    // ---------------------------------------------------------------------------

    localparam logic [3:0]  CHECK_WORD  = 4'd15;
    localparam logic [15:0] CHECK_FIRST = 16'h5A5A;
    localparam logic [15:0] CHECK_LAST  = 16'hA5A5;
    localparam logic [1:0]  RSEL_FIRST  = 2'd3;

    typedef enum logic [2:0] {
        RESET_IDLE,
        WRITE_FIRST,
        READ_FIRST,
        WRITE_LAST,
        READ_LAST,
        HANDED_OVER
    } step_t;

    step_t      step;
    logic [1:0] rsel;
    logic       confirming;
    logic       first_read_ok;
    logic       trial_pass;

    assign trial_pass = first_read_ok && (Q == CHECK_LAST);

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------
    // Asynchronous active-low reset. Each state names the cycle launched on the
    // last rising edge; read data is taken on the edge that ends the read.

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            step          <= RESET_IDLE;
            rsel          <= RSEL_FIRST;
            confirming    <= 1'b0;
            first_read_ok <= 1'b0;
            CAL_DONE      <= 1'b0;
            CAL_FAIL      <= 1'b0;
        end else begin
            case (step)
                RESET_IDLE:  step <= WRITE_FIRST;
                WRITE_FIRST: step <= READ_FIRST;

                READ_FIRST: begin
                    first_read_ok <= (Q == CHECK_FIRST);
                    step          <= WRITE_LAST;
                end

                WRITE_LAST: step <= READ_LAST;

                // A pass at RSEL = 0 leaves no setting with margin, so it
                // fails like a search that never passes.
                READ_LAST: begin
                    if (confirming || rsel == 2'd0) begin
                        step     <= HANDED_OVER;
                        CAL_DONE <= 1'b1;
                        CAL_FAIL <= !(confirming && trial_pass);
                    end else begin
                        step       <= WRITE_FIRST;
                        rsel       <= rsel - 2'd1;
                        confirming <= trial_pass;
                    end
                end

                HANDED_OVER: step <= HANDED_OVER;
                default:     step <= RESET_IDLE;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Macro inputs
    // ---------------------------------------------------------------------------
    // The user port reaches the macro through this mux alone, so user cycles
    // keep the launch timing of the logic that drives them.

    always_comb begin
        RSEL = rsel;
        if (CAL_DONE) begin
            CE = USER_CE;
            WE = USER_WE;
            A  = USER_A;
            D  = USER_D;
        end else begin
            CE = (step != RESET_IDLE);
            WE = (step == WRITE_FIRST) || (step == WRITE_LAST);
            A  = CHECK_WORD;
            D  = (step == WRITE_LAST) ? CHECK_LAST : CHECK_FIRST;
        end
    end

endmodule
