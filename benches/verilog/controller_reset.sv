// ==============================================================================
// controller_reset.sv : unknown controller outputs around reset
// ==============================================================================

`timescale 1ns / 1ps

module reset_harness #(
    parameter NAME = "harness"
);

    localparam time PERIOD      = 1000;
    localparam time LAUNCH      = 10;
    localparam int  USER_DELAY  = 4;
    localparam int  WATCHDOG    = 100;

    // ---------------------------------------------------------------------------
    // Controller and macro model
    // ---------------------------------------------------------------------------
    // While q_unknown is set the controller sees q_forced in place of the
    // macro, which has nothing to say before its first read.

    reg         clk;
    reg         rst_n;
    reg         user_ce;
    reg         user_we;
    reg  [3:0]  user_a;
    reg  [15:0] user_d;
    reg         q_unknown;
    reg  [15:0] q_forced;

    wire        ce;
    wire        we;
    wire [3:0]  a;
    wire [15:0] d;
    wire [1:0]  rsel;
    wire        cal_done;
    wire        cal_fail;
    wire [15:0] macro_q;
    wire [15:0] q = q_unknown ? q_forced : macro_q;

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

    macro_model macro (
        .CLK  (clk),
        .CE   (ce),
        .WE   (we),
        .A    (a),
        .D    (d),
        .RSEL (rsel),
        .Q    (macro_q)
    );

    wire [25:0] outputs = {ce, we, a, d, rsel, cal_done, cal_fail};

    // ---------------------------------------------------------------------------
    // Power-up state
    // ---------------------------------------------------------------------------
    // Every input floats or is unknown until a scenario drives it.

    initial begin
        clk       = 1'bz;
        rst_n     = 1'bz;
        user_ce   = 1'bx;
        user_we   = 1'bz;
        user_a    = 4'bxzxz;
        user_d    = 16'hzzzz;
        q_unknown = 1'b1;
        q_forced  = 16'hxxxx;
    end

    // ---------------------------------------------------------------------------
    // Stoppable clock
    // ---------------------------------------------------------------------------
    // Edges stay on the 500 ns grid whether or not the clock has stopped, so
    // the scenario times below are fixed against the rising edge.

    bit clock_running = 1'b0;

    always #(PERIOD / 2) begin
        if (clock_running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    task automatic stop_clock(input logic level);
        wait (clk === level);
        clock_running = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Unknown output bits
    // ---------------------------------------------------------------------------
    // Outputs are sampled every 10 ns, 3 ns off the clock grid, and 1 ns after
    // every clock edge and reset change while a window is open. A bit counts
    // once per window however often it is seen unknown.

    bit          watching = 1'b0;
    logic [25:0] seen_mask;
    int          unknowns = 0;
    int          scenario_unknowns = 0;
    int          windows = 0;

    function automatic logic [25:0] unknown_bits(input logic [25:0] value);
        logic [25:0] bits;
        for (int i = 0; i < 26; i++)
            bits[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
        return bits;
    endfunction

    task automatic sample();
        seen_mask = seen_mask | unknown_bits(outputs);
    endtask

    initial begin
        #3;
        forever begin
            if (watching)
                sample();
            #10;
        end
    end

    always @(clk or rst_n) begin
        #1;
        if (watching)
            sample();
    end

    task automatic open_window();
        seen_mask = '0;
        watching  = 1'b1;
        sample();
    endtask

    task automatic close_window();
        int count;
        sample();
        watching = 1'b0;
        count    = $countones(seen_mask);
        unknowns          += count;
        scenario_unknowns += count;
        windows++;
    endtask

    // ---------------------------------------------------------------------------
    // Reset assertion
    // ---------------------------------------------------------------------------
    // The user port and Q turn unknown (X) or floating (Z) 50 ns before the
    // assertion and stay so through reset. A window still open from the last
    // release closes at the assertion.

    int clocks;

    task automatic inputs_unknown(input bit floating);
        user_ce   = floating ? 1'bz : 1'bx;
        user_we   = floating ? 1'bz : 1'bx;
        user_a    = floating ? 4'hz : 4'hx;
        user_d    = floating ? 16'hzzzz : 16'hxxxx;
        q_forced  = floating ? 16'hzzzz : 16'hxxxx;
        q_unknown = 1'b1;
    endtask

    task automatic assert_reset(input bit floating);
        if (watching)
            close_window();
        inputs_unknown(floating);
        #50;
        rst_n = 1'b0;
        #1;
        open_window();
    endtask

    task automatic release_reset(input logic [3:0] mask);
        close_window();
        macro.pass_mask = mask;
        rst_n           = 1'b1;
        open_window();
    endtask

    // ---------------------------------------------------------------------------
    // Inputs after release
    // ---------------------------------------------------------------------------
    // Q stays unknown until the macro captures its first read. The user port
    // comes out of its own reset four clocks after release, still well before
    // hand-over, and then holds idle cycles.

    always @(negedge clk) begin
        if (q_unknown && rst_n === 1'b1 && ce === 1'b1 && we === 1'b0)
            q_unknown = 1'b0;
    end

    int user_clocks = 0;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            user_clocks = 0;
        end else if (user_clocks < USER_DELAY) begin
            user_clocks++;
            if (user_clocks == USER_DELAY) begin
                #(LAUNCH);
                user_ce = 1'b0;
                user_we = 1'b0;
                user_a  = 4'd0;
                user_d  = 16'h0000;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Calibration after release
    // ---------------------------------------------------------------------------
    // The released window runs to four clocks past CAL_DONE, or to the
    // watchdog when calibration never finishes.

    task automatic finish_calibration();
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < WATCHDOG) begin
            @(posedge clk);
            clocks++;
            #1;
        end
        repeat (4) @(posedge clk);
        #(PERIOD / 4);
        close_window();
    endtask

    task automatic report(input string scenario);
        $display("%-10s %-34s %2d unknown bits in %0d windows, then CAL_DONE %b CAL_FAIL %b RSEL %0d after %0d clocks",
                 NAME, scenario, scenario_unknowns, windows, cal_done, cal_fail, rsel, clocks);
        scenario_unknowns = 0;
        windows           = 0;
    endtask

endmodule

// ------------------------------------------------------------------------------
// Scenarios
// ------------------------------------------------------------------------------

module controller_reset;

    localparam time PERIOD = 1000;

    // One harness powers up with its clock running, the other with no clock.
    reset_harness #(.NAME("clocked"))   clocked ();
    reset_harness #(.NAME("unclocked")) unclocked ();

    // ---------------------------------------------------------------------------
    // Harness with a clock from power-up
    // ---------------------------------------------------------------------------

    task automatic clocked_scenarios();

        // power-up, clock running, reset floating for three cycles
        clocked.clk = 1'b0;
        clocked.start_clock();
        repeat (3) @(posedge clocked.clk);
        #(PERIOD * 3 / 10);
        clocked.assert_reset(1'b0);
        repeat (3) @(posedge clocked.clk);
        @(negedge clocked.clk);
        #(PERIOD / 4);
        clocked.release_reset(4'b1111);
        clocked.finish_calibration();
        clocked.report("power-up, clock running");

        // mid-search, clock stopped high
        @(posedge clocked.clk);
        clocked.assert_reset(1'b1);
        clocked.release_reset(4'b0111);
        repeat (6) @(posedge clocked.clk);
        clocked.stop_clock(1'b1);
        #(PERIOD * 3 / 10);
        clocked.assert_reset(1'b0);
        #(PERIOD * 3);
        clocked.start_clock();
        repeat (2) @(posedge clocked.clk);
        @(negedge clocked.clk);
        #(PERIOD / 4);
        clocked.release_reset(4'b0011);
        clocked.finish_calibration();
        clocked.report("mid-search, clock stopped high");

        // after hand-over, clock running
        repeat (3) @(posedge clocked.clk);
        #(PERIOD * 3 / 10);
        clocked.assert_reset(1'b1);
        repeat (2) @(posedge clocked.clk);
        @(negedge clocked.clk);
        #(PERIOD / 4);
        clocked.release_reset(4'b0000);
        clocked.finish_calibration();
        clocked.report("after hand-over, clock running");
    endtask

    // ---------------------------------------------------------------------------
    // Harness with no clock at power-up
    // ---------------------------------------------------------------------------

    task automatic unclocked_scenarios();

        // power-up, clock floating, reset asserted before any edge
        unclocked.assert_reset(1'b1);
        #(PERIOD * 3);
        unclocked.clk = 1'b0;
        #(PERIOD / 2);
        unclocked.start_clock();
        repeat (3) @(posedge unclocked.clk);
        @(negedge unclocked.clk);
        #(PERIOD / 4);
        unclocked.release_reset(4'b1111);
        unclocked.finish_calibration();
        unclocked.report("power-up, no clock");

        // mid-search, clock running
        @(posedge unclocked.clk);
        unclocked.assert_reset(1'b0);
        unclocked.release_reset(4'b0011);
        repeat (6) @(posedge unclocked.clk);
        #(PERIOD * 3 / 10);
        unclocked.assert_reset(1'b1);
        repeat (2) @(posedge unclocked.clk);
        @(negedge unclocked.clk);
        #(PERIOD / 4);
        unclocked.release_reset(4'b0111);
        unclocked.finish_calibration();
        unclocked.report("mid-search, clock running");

        // after hand-over, clock stopped low, released before it restarts
        repeat (3) @(posedge unclocked.clk);
        unclocked.stop_clock(1'b0);
        #(PERIOD * 3 / 10);
        unclocked.assert_reset(1'b0);
        #(PERIOD * 3);
        unclocked.release_reset(4'b0100);
        #(PERIOD * 3);
        unclocked.start_clock();
        unclocked.finish_calibration();
        unclocked.report("after hand-over, clock stopped low");

        // 20 ns pulse in the low phase of a confirmation
        @(posedge unclocked.clk);
        unclocked.assert_reset(1'b1);
        unclocked.release_reset(4'b1111);
        repeat (7) @(posedge unclocked.clk);
        @(negedge unclocked.clk);
        #(PERIOD / 4);
        unclocked.assert_reset(1'b0);
        #20;
        unclocked.release_reset(4'b1111);
        unclocked.finish_calibration();
        unclocked.report("20 ns pulse in a confirmation");
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        #100;
        clocked_scenarios();
        unclocked_scenarios();
        $display("unknowns = %0d", clocked.unknowns + unclocked.unknowns);
        $finish(0);
    end

    initial begin
        #(PERIOD * 2000);
        $fatal(1, "controller_reset: no result after %0d cycles", 2000);
    end

endmodule
