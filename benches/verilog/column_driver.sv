// ==============================================================================
// column_driver.sv : critical-column calibration and scored cycles
// ==============================================================================

// Time precision is one nanosecond. ngspice can step back a few picoseconds
// after the Icarus shim has moved on, and the shim reports any step back
// longer than one precision unit as a time reversal error.
`timescale 1ns / 1ns

// d_cosim maps each vector MSB first onto its node list.
module column_driver (
    input  wire [2:0]  BENCH_IN,
    output wire [23:0] PINS,
    output wire [8:0]  STATUS
);

    // ---------------------------------------------------------------------------
    // Port unpacking
    // ---------------------------------------------------------------------------

    wire clk   = BENCH_IN[2];
    wire rst_n = BENCH_IN[1];
    wire q15   = BENCH_IN[0];

    logic        ce;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;
    wire  [1:0]  rsel;
    wire         cal_done;
    wire         cal_fail;
    wire         cal_rst_n;
    wire         score;
    wire         seq_done;
    logic [1:0]  errors;

    assign PINS   = {ce, we, a, d, rsel};
    assign STATUS = {cal_done, cal_fail, cal_rst_n, score, seq_done, errors, rsel};

    // ---------------------------------------------------------------------------
    // Controller
    // ---------------------------------------------------------------------------
    // Only bit 15 of the macro is real. The other fifteen Q bits are fed back
    // from the controller's last write, so that bit 15 alone decides a trial.

    logic        user_ce;
    logic        user_we;
    logic [3:0]  user_a;
    logic [15:0] user_d;

    wire         controller_ce;
    wire         controller_we;
    wire  [3:0]  controller_a;
    wire  [15:0] controller_d;
    logic [14:0] written;

    startup_controller controller (
        .CLK      (clk),
        .RST_N    (cal_rst_n),
        .Q        ({q15, written}),
        .USER_CE  (user_ce),
        .USER_WE  (user_we),
        .USER_A   (user_a),
        .USER_D   (user_d),
        .CE       (controller_ce),
        .WE       (controller_we),
        .A        (controller_a),
        .D        (controller_d),
        .RSEL     (rsel),
        .CAL_DONE (cal_done),
        .CAL_FAIL (cal_fail)
    );

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // The deck starts words 0 to 14 holding ones. Words 1 to 14 then leak onto
    // RBL in every read of a 0, and word 0 starts from 1 so that the scored
    // write of 0 flips all four of its nodes.

    localparam logic [3:0]  SCORE_WORD = 4'd0;
    localparam logic [15:0] ONES       = 16'hFFFF;
    localparam logic [15:0] ZEROS      = 16'h0000;

    typedef enum logic [2:0] {
        WRITE_ZERO,
        READ_ZERO,
        WRITE_ONE,
        READ_ONE,
        HOLD
    } score_t;

    score_t     step;
    logic       finished;

    // The controller leaves reset with the bench, a quarter clock before its
    // first rising edge, so that the release never coincides with a clock edge.
    assign cal_rst_n = rst_n;
    assign score     = cal_done;
    assign seq_done  = finished;

    // ---------------------------------------------------------------------------
    // Macro pins
    // ---------------------------------------------------------------------------
    // The user pins hold the write of 0 until CAL_DONE hands them the macro, so
    // the scored cycles start on the edge that ends the calibration.

    always_comb begin
        user_ce = (step != HOLD);
        user_we = (step == WRITE_ZERO) || (step == WRITE_ONE);
        user_a  = SCORE_WORD;
        user_d  = (step == WRITE_ONE) ? ONES : ZEROS;
    end

    always_comb begin
        ce = controller_ce;
        we = controller_we;
        a  = controller_a;
        d  = controller_d;
    end

    // ---------------------------------------------------------------------------
    // Sequencer and checker
    // ---------------------------------------------------------------------------
    // Each state names the cycle launched on the last rising edge, and a read
    // is scored on the edge that ends it.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step    <= WRITE_ZERO;
            errors  <= 2'd0;
            written <= 15'd0;
        end else begin
            if (controller_ce && controller_we)
                written <= controller_d[14:0];

            if (cal_done) begin
                case (step)
                    WRITE_ZERO: step <= READ_ZERO;
                    READ_ZERO: begin
                        if (q15 !== 1'b0)
                            errors <= errors + 2'd1;
                        step <= WRITE_ONE;
                    end
                    WRITE_ONE: step <= READ_ONE;
                    READ_ONE: begin
                        if (q15 !== 1'b1)
                            errors <= errors + 2'd1;
                        step <= HOLD;
                    end
                    default: step <= HOLD;
                endcase
            end
        end
    end

    // SEQ_DONE rises on the falling edge after the read of 1 is scored, where
    // the deck's window for a late Q15 closes and the run stops.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            finished <= 1'b0;
        else if (step == HOLD)
            finished <= 1'b1;
    end

endmodule
