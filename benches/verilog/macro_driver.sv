// ==============================================================================
// macro_driver.sv : controller, user sequence and read checker for d_cosim
// ==============================================================================

`timescale 1ns / 1ns

// One-nanosecond precision on purpose: ngspice cannot take back a step that
// the Verilog side has already run, and the Icarus shim reports any rollback
// longer than one tick as a time reversal. The analog solver rejects steps of
// a few picoseconds around clock edges, well inside one tick.

// d_cosim maps each vector MSB first onto its node list. Icarus passes it at
// most 32 bits a port, so the 36 outputs are split into pins and status.
module macro_driver (
    input  wire [17:0] BENCH_IN,
    output wire [23:0] PINS,
    output wire [11:0] STATUS
);

    // ---------------------------------------------------------------------------
    // Port unpacking
    // ---------------------------------------------------------------------------

    wire        clk   = BENCH_IN[17];
    wire        rst_n = BENCH_IN[16];
    wire [15:0] q     = BENCH_IN[15:0];

    wire        ce;
    wire        we;
    wire [3:0]  a;
    wire [15:0] d;
    wire [1:0]  rsel;
    wire        cal_done;
    wire        cal_fail;

    wire        seq_done;
    logic [8:0] errors;

    assign PINS   = {ce, we, a, d, rsel};
    assign STATUS = {cal_done, cal_fail, seq_done, errors};

    // ---------------------------------------------------------------------------
    // Controller
    // ---------------------------------------------------------------------------

    logic        user_ce;
    logic        user_we;
    logic [3:0]  user_a;
    logic [15:0] user_d;

    startup_controller controller (
        .CLK      (clk),
        .RST_N    (rst_n),
        .Q        (q),
        .USER_CE  (user_ce),
        .USER_WE  (user_we),
        .USER_A   (user_a),
        .USER_D   (user_d),
        .CE       (ce),
        .WE       (we),
        .A        (a),
        .D        (d),
        .RSEL     (rsel),
        .CAL_DONE (cal_done),
        .CAL_FAIL (cal_fail)
    );

    // ---------------------------------------------------------------------------
    // Test sequence
    // ---------------------------------------------------------------------------
    // One entry a cycle: 16 checkerboard writes, 16 pairs of read and inverse
    // write, one idle cycle, then 16 reads of the inverse.

    localparam logic [6:0] PAIR_FIRST  = 7'd16;
    localparam logic [6:0] IDLE_STEP   = 7'd48;
    localparam logic [6:0] FINAL_FIRST = 7'd49;
    localparam logic [6:0] LAST_STEP   = 7'd64;

    typedef enum logic [1:0] {
        WAIT_CAL,
        RUNNING,
        FINISHED
    } phase_t;

    typedef enum logic [2:0] {
        IDLE,
        FILL,
        PAIR_READ,
        PAIR_WRITE,
        FINAL_READ
    } access_t;

    phase_t      phase;
    logic [6:0]  step;
    access_t     access;
    logic [3:0]  word;
    logic [15:0] last_read;

    function automatic logic [15:0] checkerboard(input logic [3:0] w);
        return (w % 2 == 1) ? 16'hAAAA : 16'h5555;
    endfunction

    function automatic int wrong_bits(input logic [15:0] got, input logic [15:0] want);
        int count = 0;
        for (int i = 0; i < 16; i++)
            if (got[i] !== want[i])
                count++;
        return count;
    endfunction

    always_comb begin
        access = IDLE;
        word   = 4'd0;
        if (phase == RUNNING) begin
            if (step < PAIR_FIRST) begin
                access = FILL;
                word   = 4'(step);
            end else if (step < IDLE_STEP) begin
                access = PAIR_READ;
                if (step % 2 == 1)
                    access = PAIR_WRITE;
                word   = 4'((step - PAIR_FIRST) >> 1);
            end else if (step >= FINAL_FIRST) begin
                access = FINAL_READ;
                word   = 4'(step - FINAL_FIRST);
            end
        end
    end

    // ---------------------------------------------------------------------------
    // User port
    // ---------------------------------------------------------------------------

    always_comb begin
        user_ce = (access != IDLE);
        user_we = (access == FILL) || (access == PAIR_WRITE);
        user_a  = word;
        user_d  = (access == PAIR_WRITE) ? ~checkerboard(word) : checkerboard(word);
    end

    // ---------------------------------------------------------------------------
    // Checker
    // ---------------------------------------------------------------------------
    // Each edge scores the cycle that it ends. Hold checks compare with the
    // value read, so a bad read counts only once.

    int cycle_errors;
    int error_total;

    always_comb begin
        case (access)
            PAIR_READ:  cycle_errors = wrong_bits(q, checkerboard(word));
            FINAL_READ: cycle_errors = wrong_bits(q, ~checkerboard(word));
            PAIR_WRITE: cycle_errors = wrong_bits(q, last_read);
            IDLE:       cycle_errors = (phase == RUNNING) ? wrong_bits(q, last_read) : 0;
            default:    cycle_errors = 0;
        endcase
        error_total = int'(errors) + cycle_errors;
    end

    assign seq_done = (phase == FINISHED);

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= WAIT_CAL;
            step      <= 7'd0;
            last_read <= 16'h0000;
            errors    <= 9'd0;
        end else begin
            if (access == PAIR_READ || access == FINAL_READ)
                last_read <= q;

            errors <= (error_total > 511) ? 9'd511 : 9'(error_total);

            case (phase)
                WAIT_CAL: begin
                    if (cal_done && cal_fail)
                        phase <= FINISHED;
                    else if (cal_done)
                        phase <= RUNNING;
                end
                RUNNING: begin
                    if (step == LAST_STEP)
                        phase <= FINISHED;
                    step <= step + 7'd1;
                end
                default: phase <= FINISHED;
            endcase
        end
    end

endmodule
