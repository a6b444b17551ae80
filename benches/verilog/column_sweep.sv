// ==============================================================================
// column_sweep.sv : critical-column reads of 1 at k from 1 to 4
// ==============================================================================

// Time precision is one nanosecond. ngspice can step back a few picoseconds
// after the Icarus shim has moved on, and the shim reports any step back
// longer than one precision unit as a time reversal error.
`timescale 1ns / 1ns

// d_cosim maps each vector MSB first onto its node list.
module column_sweep (
    input  wire [2:0]  BENCH_IN,
    output wire [23:0] PINS,
    output wire [5:0]  STATUS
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
    logic [1:0]  rsel;
    wire         mark;
    wire         seq_done;
    logic [3:0]  wrong;

    assign PINS   = {ce, we, a, d, rsel};
    assign STATUS = {mark, seq_done, wrong};

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // The deck starts words 0 to 14 holding ones and word 15 holding zeros;
    // word 0 is read once at each RSEL from 0 to 3. A run given +k=N reads it
    // at k = N alone, as the read at a calibrated k needs nothing more.

    localparam logic [3:0]  READ_WORD  = 4'd0;
    localparam logic [15:0] ZEROS      = 16'h0000;

    typedef enum logic [1:0] {
        POWER_UP,
        SWEEP,
        FINISHED
    } phase_t;

    phase_t     phase;
    logic [1:0] rsel_first;
    logic [1:0] rsel_last;
    integer     k_only;

    initial begin
        rsel_first = 2'd0;
        rsel_last  = 2'd3;
        if ($value$plusargs("k=%d", k_only) && k_only >= 1 && k_only <= 4) begin
            rsel_first = 2'(k_only - 1);
            rsel_last  = 2'(k_only - 1);
        end
    end

    assign mark     = (phase == SWEEP) || (phase == FINISHED);
    assign seq_done = (phase == FINISHED);

    // ---------------------------------------------------------------------------
    // Macro pins
    // ---------------------------------------------------------------------------

    always_comb begin
        ce = (phase == SWEEP);
        we = 1'b0;
        a  = READ_WORD;
        d  = ZEROS;
    end

    // ---------------------------------------------------------------------------
    // Sequencer and checker
    // ---------------------------------------------------------------------------
    // Each state names the cycle launched on the last rising edge. A read is
    // checked on the edge that ends it, and wrong[i] flags the read at k = i + 1.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= POWER_UP;
            rsel  <= 2'd0;
            wrong <= 4'd0;
        end else begin
            case (phase)
                POWER_UP: begin
                    phase <= SWEEP;
                    rsel  <= rsel_first;
                end

                SWEEP: begin
                    wrong[rsel] <= (q15 !== 1'b1);
                    if (rsel == rsel_last)
                        phase <= FINISHED;
                    rsel <= rsel + 2'd1;
                end

                default: phase <= FINISHED;
            endcase
        end
    end

endmodule
