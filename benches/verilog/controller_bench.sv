// ==============================================================================
// controller_bench.sv : self-checking start-up controller bench
// ==============================================================================

`timescale 1ns / 1ps

module controller_bench;

    localparam time PERIOD    = 1000;
    localparam time LAUNCH    = 10;
    localparam int  CAL_LIMIT = 64;
    localparam int  WATCHDOG  = 200;

    localparam logic [3:0]  CHECK_WORD  = 4'd15;
    localparam logic [15:0] CHECK_FIRST = 16'h5A5A;
    localparam logic [15:0] CHECK_LAST  = 16'hA5A5;

    // ---------------------------------------------------------------------------
    // Controller and macro model
    // ---------------------------------------------------------------------------

    reg         clk;
    reg         rst_n;
    reg         user_ce;
    reg         user_we;
    reg  [3:0]  user_a;
    reg  [15:0] user_d;

    wire        ce;
    wire        we;
    wire [3:0]  a;
    wire [15:0] d;
    wire [1:0]  rsel;
    wire        cal_done;
    wire        cal_fail;
    wire [15:0] q;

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
        .Q    (q)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    wire [25:0] outputs = {ce, we, a, d, rsel, cal_done, cal_fail};

    // ---------------------------------------------------------------------------
    // Check counts
    // ---------------------------------------------------------------------------

    string case_name;
    int    failures;
    int    case_checks;
    int    case_failures;

    task automatic check(input bit ok, input string what);
        case_checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("    FAIL %s: %s", case_name, what);
        end
    endtask

    // ---------------------------------------------------------------------------
    // User port noise during calibration
    // ---------------------------------------------------------------------------
    // Random user cycles run until the controller hands over, so that any leak
    // of the user port into the calibration shows in the access record.

    bit user_noise;
    int seed;

    always @(posedge clk) begin
        if (user_noise) begin
            #(LAUNCH);
            user_ce = $random(seed);
            user_we = $random(seed);
            user_a  = $random(seed);
            user_d  = $random(seed);
        end
    end

    // ---------------------------------------------------------------------------
    // Access record during calibration
    // ---------------------------------------------------------------------------
    // One entry per access that the macro captures before CAL_DONE: write
    // flag, RSEL, address and write data (zero for a read).

    typedef logic [22:0] access_t;

    access_t seen [0:63];
    int      seen_count;
    access_t wanted [0:63];
    int      wanted_count;
    int      unknown_cycles;

    function automatic access_t access(input logic write, input logic [1:0] setting,
                                       input logic [3:0] word, input logic [15:0] data);
        return {write, setting, word, write ? data : 16'h0000};
    endfunction

    always @(negedge clk) begin
        if (rst_n === 1'b1 && cal_done === 1'b0 && ce !== 1'b0) begin
            if (seen_count < 64)
                seen[seen_count] = access(we, rsel, a, d);
            seen_count++;
        end
    end

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && ^outputs === 1'bx)
            unknown_cycles++;
    end

    // ---------------------------------------------------------------------------
    // Expected search
    // ---------------------------------------------------------------------------
    // Trials from k = 4 down. The first pass at k_pass > 1 is followed by the
    // confirmation at k_pass - 1, which decides the outcome.

    task automatic add_trial(input int k);
        logic [1:0] setting;
        setting = 2'(k - 1);
        wanted[wanted_count]     = access(1'b1, setting, CHECK_WORD, CHECK_FIRST);
        wanted[wanted_count + 1] = access(1'b0, setting, CHECK_WORD, 16'h0000);
        wanted[wanted_count + 2] = access(1'b1, setting, CHECK_WORD, CHECK_LAST);
        wanted[wanted_count + 3] = access(1'b0, setting, CHECK_WORD, 16'h0000);
        wanted_count += 4;
    endtask

    task automatic expect_search(input logic [3:0] mask, output bit want_fail,
                                 output int want_rsel);
        wanted_count = 0;
        want_fail    = 1'b1;
        want_rsel    = 0;
        for (int k = 4; k >= 1; k--) begin
            add_trial(k);
            if (mask[k - 1]) begin
                if (k > 1) begin
                    add_trial(k - 1);
                    want_fail = !mask[k - 2];
                    want_rsel = k - 2;
                end
                return;
            end
        end
    endtask

    function automatic bit record_matches();
        if (seen_count != wanted_count)
            return 1'b0;
        for (int i = 0; i < seen_count; i++)
            if (seen[i] !== wanted[i])
                return 1'b0;
        return 1'b1;
    endfunction

    // ---------------------------------------------------------------------------
    // Reset
    // ---------------------------------------------------------------------------
    // Asserted 300 ns after a rising edge and released in the low phase, clear
    // of both edges. The first assertion gives the reference reset values.

    logic [25:0] reset_values;
    bit          have_reset_values;

    task automatic check_reset_values(input string when);
        check(^outputs !== 1'bx, $sformatf("unknown output %b %s", outputs, when));
        check(ce === 1'b0 && we === 1'b0, $sformatf("CE %b WE %b %s", ce, we, when));
        check(rsel === 2'd3, $sformatf("RSEL %b %s, not 4 dummies", rsel, when));
        check(cal_done === 1'b0 && cal_fail === 1'b0,
              $sformatf("CAL_DONE %b CAL_FAIL %b %s", cal_done, cal_fail, when));
        if (!have_reset_values) begin
            reset_values      = outputs;
            have_reset_values = 1'b1;
        end
        check(outputs === reset_values,
              $sformatf("outputs %h %s, reset values %h", outputs, when, reset_values));
    endtask

    task automatic assert_reset();
        #(PERIOD * 3 / 10);
        rst_n = 1'b0;
        #1;
        check_reset_values("at once after reset");
    endtask

    task automatic release_reset();
        repeat (2) @(posedge clk);
        #1;
        check_reset_values("with reset held over two edges");
        @(negedge clk);
        #(PERIOD / 4);
        seen_count     = 0;
        unknown_cycles = 0;
        macro.pin_errors = 0;
        user_noise     = 1'b1;
        rst_n          = 1'b1;
    endtask

    // ---------------------------------------------------------------------------
    // Calibration from reset release
    // ---------------------------------------------------------------------------

    int clocks;

    task automatic run_calibration(input logic [3:0] mask);
        bit want_fail;
        int want_rsel;

        expect_search(mask, want_fail, want_rsel);
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < WATCHDOG) begin
            @(posedge clk);
            clocks++;
            #1;
        end
        user_noise = 1'b0;

        check(cal_done === 1'b1, $sformatf("no CAL_DONE after %0d clocks", clocks));
        check(clocks <= CAL_LIMIT,
              $sformatf("calibration took %0d clocks, limit %0d", clocks, CAL_LIMIT));
        check(cal_fail === want_fail,
              $sformatf("CAL_FAIL %b, expected %b", cal_fail, want_fail));
        if (!want_fail)
            check(rsel === 2'(want_rsel),
                  $sformatf("final RSEL %b, expected %0d", rsel, want_rsel));
        check(record_matches(),
              $sformatf("%0d calibration accesses, expected %0d, or their order differs",
                        seen_count, wanted_count));
        check(unknown_cycles == 0,
              $sformatf("unknown outputs in %0d cycles", unknown_cycles));
        check(macro.pin_errors == 0,
              $sformatf("%0d accesses with unknown macro pins", macro.pin_errors));
    endtask

    // ---------------------------------------------------------------------------
    // User cycles after hand-over
    // ---------------------------------------------------------------------------
    // Each cycle is launched just after a rising edge. The macro pins must
    // equal the user port both after launch and at capture, status and RSEL
    // must hold, and a read must return its word by the next rising edge.

    logic [1:0]  held_rsel;
    logic        held_fail;
    logic [15:0] image [16];
    bit          read_pending;
    logic [15:0] read_wanted;
    int          user_reads;
    int          user_read_errors;
    int          pass_errors;

    task automatic take_read();
        if (read_pending) begin
            user_reads++;
            if (q !== read_wanted)
                user_read_errors++;
        end
        read_pending = 1'b0;
    endtask

    task automatic user_cycle(input logic enable, input logic write, input logic [3:0] word,
                              input logic [15:0] data);
        @(posedge clk);
        take_read();
        #(LAUNCH);
        user_ce = enable;
        user_we = write;
        user_a  = word;
        user_d  = data;
        #1;
        if ({ce, we, a, d} !== {user_ce, user_we, user_a, user_d})
            pass_errors++;

        @(negedge clk);
        if ({ce, we, a, d} !== {user_ce, user_we, user_a, user_d})
            pass_errors++;
        if (rsel !== held_rsel || cal_done !== 1'b1 || cal_fail !== held_fail)
            pass_errors++;
        if (enable && write)
            image[word] = data;
        read_pending = enable && !write;
        read_wanted  = image[word];
    endtask

    task automatic end_user_cycles();
        @(posedge clk);
        take_read();
    endtask

    task automatic check_hand_over(input int cycles);
        pass_errors = 0;
        held_rsel   = rsel;
        held_fail   = cal_fail;
        for (int i = 0; i < cycles; i++)
            user_cycle(1'b0, $random(seed), $random(seed), $random(seed));
        end_user_cycles();
        check(pass_errors == 0,
              $sformatf("%0d user port or status mismatches after hand-over", pass_errors));
    endtask

    // ---------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------

    task automatic begin_case(input string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task automatic end_case(input string outcome);
        $display("%-24s %-44s %3d checks %3d failed  %s", case_name, outcome,
                 case_checks, case_failures, case_failures == 0 ? "ok" : "WRONG");
    endtask

    function automatic string outcome();
        return $sformatf("CAL_DONE %b CAL_FAIL %b RSEL %0d, %0d clocks",
                         cal_done, cal_fail, rsel, clocks);
    endfunction

    task automatic calibration_case(input string name, input logic [3:0] mask);
        begin_case(name);
        @(posedge clk);
        assert_reset();
        macro.pass_mask = mask;
        release_reset();
        run_calibration(mask);
        check_hand_over(4);
        end_case(outcome());
    endtask

    task automatic reset_during_search(input string name, input logic [3:0] first_mask,
                                       input int reset_clock, input logic [3:0] second_mask);
        begin_case(name);
        @(posedge clk);
        assert_reset();
        macro.pass_mask = first_mask;
        release_reset();
        repeat (reset_clock) @(posedge clk);
        check(cal_done === 1'b0, "calibration over before the reset under test");
        assert_reset();
        macro.pass_mask = second_mask;
        release_reset();
        run_calibration(second_mask);
        check_hand_over(4);
        end_case(outcome());
    endtask

    task automatic user_port_case(input string name, input logic [3:0] mask);
        logic [15:0] data;

        begin_case(name);
        @(posedge clk);
        assert_reset();
        macro.pass_mask = mask;
        release_reset();
        run_calibration(mask);

        pass_errors      = 0;
        held_rsel        = rsel;
        held_fail        = cal_fail;
        read_pending     = 1'b0;
        user_reads       = 0;
        user_read_errors = 0;
        for (int word = 0; word < 16; word++)
            image[word] = 16'hxxxx;

        // fill, read back
        for (int word = 0; word < 16; word++)
            user_cycle(1'b1, 1'b1, 4'(word), $random(seed));
        user_cycle(1'b0, $random(seed), $random(seed), $random(seed));
        for (int word = 15; word >= 0; word--)
            user_cycle(1'b1, 1'b0, 4'(word), $random(seed));

        // read each word, then write its inverse
        for (int word = 0; word < 16; word++) begin
            user_cycle(1'b1, 1'b0, 4'(word), $random(seed));
            data = ~image[word];
            user_cycle(1'b1, 1'b1, 4'(word), data);
        end

        // walking one and zero in word 5, all words again
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            user_cycle(1'b1, 1'b1, 4'd5, 16'h0001 << bit_index);
            user_cycle(1'b1, 1'b0, 4'd5, 16'h0000);
            user_cycle(1'b1, 1'b1, 4'd5, ~(16'h0001 << bit_index));
            user_cycle(1'b1, 1'b0, 4'd5, 16'hFFFF);
        end
        for (int word = 0; word < 16; word++)
            user_cycle(1'b1, 1'b0, 4'(word), $random(seed));
        end_user_cycles();

        check(pass_errors == 0,
              $sformatf("%0d user port or status mismatches after hand-over", pass_errors));
        check(user_reads == 80, $sformatf("%0d user reads, expected 80", user_reads));
        check(user_read_errors == 0,
              $sformatf("%0d of %0d user reads returned wrong data", user_read_errors,
                        user_reads));
        check(macro.pin_errors == 0,
              $sformatf("%0d accesses with unknown macro pins", macro.pin_errors));
        end_case($sformatf("%s, %0d user reads", outcome(), user_reads));
    endtask

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------
    // Masks give the k values at which the model reads correctly, bit k - 1.

    initial begin
        failures          = 0;
        seed              = 1;
        user_noise        = 1'b0;
        have_reset_values = 1'b0;
        rst_n             = 1'b1;
        user_ce           = 1'b0;
        user_we           = 1'b0;
        user_a            = 4'd0;
        user_d            = 16'h0000;

        calibration_case("pass_from_k4",           4'b1111);
        calibration_case("pass_from_k3",           4'b0111);
        calibration_case("pass_from_k2",           4'b0011);
        calibration_case("pass_at_k1_only",        4'b0001);
        calibration_case("no_pass",                4'b0000);
        calibration_case("confirmation_fails_k4",  4'b1000);
        calibration_case("confirmation_fails_k3",  4'b0100);
        calibration_case("confirmation_fails_k2",  4'b0010);
        reset_during_search("reset_in_search",       4'b0011, 6, 4'b0111);
        reset_during_search("reset_in_confirmation", 4'b1111, 7, 4'b0011);
        reset_during_search("reset_in_last_trial",   4'b0000, 15, 4'b1111);
        user_port_case("user_port",                  4'b0111);

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(PERIOD * 4000);
        $fatal(1, "controller_bench: no result after %0d cycles", 4000);
    end

endmodule
