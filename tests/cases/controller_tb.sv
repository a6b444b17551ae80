// ==============================================================================
// controller_tb.sv : calibration outcomes and checker counts on macro_stub
// ==============================================================================

`timescale 1ns / 1ps

module controller_tb;

    localparam time PERIOD = 1000;

    // ---------------------------------------------------------------------------
    // Driver and stand-in
    // ---------------------------------------------------------------------------

    reg         clk;
    reg         rst_n;
    wire [15:0] q;
    wire [23:0] pins;
    wire [11:0] status;

    macro_driver driver (
        .BENCH_IN ({clk, rst_n, q}),
        .PINS     (pins),
        .STATUS   (status)
    );

    macro_stub macro (
        .CLK  (clk),
        .CE   (pins[23]),
        .WE   (pins[22]),
        .A    (pins[21:18]),
        .D    (pins[17:2]),
        .RSEL (pins[1:0]),
        .Q    (q)
    );

    wire       cal_done = status[11];
    wire       cal_fail = status[10];
    wire       seq_done = status[9];
    wire [8:0] errors   = status[8:0];
    wire [1:0] rsel     = pins[1:0];
    wire       ce       = pins[23];

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Edge counts and unknowns
    // ---------------------------------------------------------------------------

    int edges;
    int cal_clocks;
    int unknowns;

    always @(posedge clk) begin
        if (rst_n)
            edges++;
        if (rst_n && ^{pins, status} === 1'bx)
            unknowns++;
    end

    always @(posedge cal_done)
        cal_clocks = edges;

    // ---------------------------------------------------------------------------
    // One case
    // ---------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic run_case(
        input string    name,
        input reg [3:0] pass_mask,
        input int       dead_word,
        input bit       leaky_q,
        input int       flip_after,
        input bit       want_fail,
        input int       want_rsel,
        input int       want_clocks,
        input int       want_errors
    );
        bit ok;

        @(negedge clk);
        rst_n             = 1'b0;
        macro.pass_mask   = pass_mask;
        macro.dead_word   = dead_word;
        macro.leaky_q     = leaky_q;
        macro.flip_after  = flip_after;
        macro.reads       = 0;
        edges             = 0;
        cal_clocks        = -1;
        unknowns          = 0;
        #(PERIOD / 4);
        ok = (^{pins, status} !== 1'bx) && !cal_done && !seq_done && !ce;

        // release in the low phase, clear of both edges
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;

        fork
            wait (seq_done);
            #(200 * PERIOD);
        join_any
        disable fork;
        repeat (3) @(posedge clk);

        ok = ok && seq_done && cal_done && !ce && unknowns == 0
                && cal_fail == want_fail && rsel == want_rsel
                && cal_clocks == want_clocks && errors == want_errors;
        $display("%-18s cal_done=%0d cal_fail=%0d rsel=%0d cal_clocks=%0d errors=%0d seq_done=%0d unknowns=%0d  %s",
                 name, cal_done, cal_fail, rsel, cal_clocks, errors, seq_done, unknowns,
                 ok ? "ok" : "WRONG");
        if (ok)
            passed++;
        else
            failed++;
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------
    // Calibration uses four reads when k = 4 passes, so FLIP_AFTER = 4 spoils
    // every user read and 512 wrong bits saturate the count.

    initial begin
        rst_n = 1'b0;

        //       name                  mask   dead leaky flip  fail rsel clocks errors
        run_case("k4_passes",          4'hF,  -1,  0,    -1,   0,   2,   9,     0);
        run_case("k3_passes",          4'h7,  -1,  0,    -1,   0,   1,   13,    0);
        run_case("k2_passes",          4'h3,  -1,  0,    -1,   0,   0,   17,    0);
        run_case("k1_only_fails",      4'hE,  -1,  0,    -1,   0,   2,   9,     0);
        run_case("only_k1_passes",     4'h1,  -1,  0,    -1,   1,   0,   17,    0);
        run_case("nothing_passes",     4'h0,  -1,  0,    -1,   1,   0,   17,    0);
        run_case("confirm_fails_k3",   4'h4,  -1,  0,    -1,   1,   1,   13,    0);
        run_case("confirm_fails_k4",   4'h8,  -1,  0,    -1,   1,   2,   9,     0);
        run_case("dead_word",          4'hF,  7,   0,    -1,   0,   2,   9,     16);
        run_case("leaky_q",            4'hF,  -1,  1,    -1,   0,   2,   9,     272);
        run_case("saturated",          4'hF,  -1,  0,    4,    0,   2,   9,     511);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "controller_tb failed");
        $finish;
    end

endmodule
