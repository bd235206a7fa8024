// Self-checking testbench of ldo_ctrl against a reference model of its table
`timescale 1ns / 1ps

module ldo_ctrl_tb;

    localparam int PERIOD = 100;
    localparam int RANDOM_CYCLES = 20000;

    int seed = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       below = 1'b1;
    logic       under = 1'b0;
    logic       over = 1'b0;
    logic       upper = 1'b0;
    logic       test_en = 1'b0;
    logic [7:0] test_code = 8'd0;
    wire  [7:0] code;
    wire        sink;
    wire        test_cmp;

    ldo_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .below     (below),
        .under     (under),
        .over      (over),
        .upper     (upper),
        .test_en   (test_en),
        .test_code (test_code),
        .code      (code),
        .sink      (sink),
        .test_cmp  (test_cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    int model_code;
    int model_crossing;
    int model_zero_edges;
    bit model_below_prev;
    bit model_under_prev;
    bit model_armed;
    bit model_halved_last;
    bit model_halved_before;
    bit model_sink;
    bit [1:0] model_sync;
    bit [1:0] model_test_sync;
    int model_test_value;

    function automatic void model_reset();
        model_sync = 2'b00;
        model_test_sync = 2'b00;
        model_test_value = 0;
        model_code = 0;
        model_crossing = 0;
        model_zero_edges = 0;
        model_below_prev = 1'b1;
        model_under_prev = 1'b0;
        model_armed = 1'b1;
        model_halved_last = 1'b0;
        model_halved_before = 1'b0;
        model_sink = 1'b0;
    endfunction

    function automatic void model_step();
        int  next_code;
        int  next_crossing;
        int  mean;
        bit  stale;
        bit  crossed;
        bit  next_sink;
        bit  next_armed;
        bit  halving;
        bit  history_kept;

        // the clear fires at the 32nd edge in a row that sees a zero code
        model_zero_edges = (model_code == 0) ? model_zero_edges + 1 : 0;
        stale = model_zero_edges >= 32;
        mean = (model_code + model_crossing) / 2;
        crossed = below != model_below_prev;
        next_code = (model_code == 0) ? 0 : model_code - 1;
        next_crossing = stale ? 0 : model_crossing;
        next_sink = model_sink;
        next_armed = model_armed && !crossed;
        halving = 1'b0;
        history_kept = 1'b1;

        if (model_test_sync[1]) begin
            next_code = model_test_value;
            next_crossing = model_test_value;
            next_sink = 1'b0;
            next_armed = model_armed;
            history_kept = 1'b0;
        end else if (over) begin
            next_code = 0;
            next_crossing = 0;
            next_sink = 1'b1;
        end else if (under) begin
            next_code = (model_code + 8 > 255) ? 255 : model_code + 8;
            next_sink = 1'b0;
        end else if (model_under_prev && model_armed) begin
            next_code = model_code / 4;
            next_sink = 1'b0;
            next_armed = 1'b0;
        end else if (upper && !model_halved_last && !model_halved_before) begin
            next_code = model_code / 2;
            next_crossing = next_code;
            next_sink = 1'b1;
            halving = 1'b1;
        end else if (crossed) begin
            next_code = mean;
            next_crossing = mean;
            next_sink = 1'b0;
        end else if (below) begin
            next_code = (model_code == 255) ? 255 : model_code + 1;
            next_sink = 1'b0;
        end

        model_code = next_code;
        model_crossing = next_crossing;
        model_sink = next_sink;
        model_armed = next_armed;
        model_halved_before = history_kept && model_halved_last;
        model_halved_last = halving;
        model_below_prev = below;
        model_under_prev = under;
        model_test_sync = {model_test_sync[0], test_en};
        model_test_value = test_code;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset();
        end else begin
            if (model_sync[1]) model_step();
            model_sync = {model_sync[0], 1'b1};
        end
    end

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // Checks
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic check_outputs(input string where);
        bit expected_cmp;

        expected_cmp = model_test_sync[1] & below;
        if ($isunknown(code) || $isunknown(sink) || $isunknown(test_cmp)) begin
            unknown_outputs++;
            failed++;
            $display("FAIL %s at %0t: unknown output code=%b sink=%b test_cmp=%b", where, $time, code, sink, test_cmp);
        end else if (code !== model_code[7:0] || sink !== model_sink || test_cmp !== expected_cmp) begin
            failed++;
            $display("FAIL %s at %0t: code %0d sink %b test_cmp %b, expected %0d, %b and %b",
                     where, $time, code, sink, test_cmp, model_code, model_sink, expected_cmp);
        end else begin
            passed++;
        end
    endtask

    task automatic expect_code(input int value, input string what);
        if (code !== value[7:0]) begin
            failed++;
            $display("FAIL %s at %0t: code %0d, expected %0d", what, $time, code, value);
        end else begin
            passed++;
        end
    endtask

    task automatic expect_sink(input bit value, input string what);
        if (sink !== value) begin
            failed++;
            $display("FAIL %s at %0t: sink %b, expected %b", what, $time, sink, value);
        end else begin
            passed++;
        end
    endtask

    // Inputs change 10 ns after the rising edge, as the comparator latches do,
    // and outputs are compared at the falling edge.
    task automatic cycle(input string where);
        @(posedge clk);
        #10;
        @(negedge clk);
        check_outputs(where);
    endtask

    task automatic cycles(input int count, input string where);
        repeat (count) cycle(where);
    endtask

    task automatic drive(input bit next_below, input bit next_under, input bit next_over,
                         input bit next_upper = 1'b0);
        @(posedge clk);
        #10;
        below = next_below;
        under = next_under;
        over = next_over;
        upper = next_upper;
        @(negedge clk);
        check_outputs("drive");
    endtask

    // test_en passes two synchroniser stages and test_code one register, so the code takes the value
    // at the third edge after test_en rises. The task returns after the last edge in test mode.
    task automatic load_code(input int value);
        @(posedge clk);
        #10;
        test_en = 1'b1;
        test_code = value[7:0];
        @(negedge clk);
        check_outputs("test entry");
        cycles(2, "test synchroniser");
        @(posedge clk);
        #10;
        test_en = 1'b0;
        @(negedge clk);
        check_outputs("test load");
        expect_code(value, "test load");
        cycles(2, "test exit");
    endtask

    task automatic reset_pulse(input int delay);
        #(delay);
        rst_n = 1'b0;
        #7;
        check_outputs("reset asserted");
        #(PERIOD * 2);
        rst_n = 1'b1;
        @(negedge clk);
        check_outputs("reset release");
    endtask

    initial begin
        model_reset();

        // Reset and release
        #(3 * PERIOD + 20);
        check_outputs("in reset");
        rst_n = 1'b1;
        cycle("after reset");
        expect_code(0, "reset code");
        cycles(2, "after reset");

        // Steps of eight into saturation, then the quartering at the first exit from under
        drive(1, 1, 0);
        cycles(34, "under");
        expect_code(255, "under clamp");
        drive(1, 0, 0);
        cycle("first exit from under");
        expect_code(63, "first exit from under");
        drive(1, 1, 0);
        cycle("under again");
        drive(1, 0, 0);
        cycle("second exit from under");
        expect_code(81, "second exit from under");

        // Over clears the code and turns the sink on until below
        drive(0, 0, 1);
        cycle("over");
        expect_code(0, "over");
        expect_sink(1, "over");
        drive(0, 0, 0);
        cycles(3, "sink held");
        expect_sink(1, "sink held");
        drive(1, 0, 0);
        cycle("sink released");
        expect_sink(0, "sink released");

        // Single steps up and the up crossing
        cycles(20, "below");
        drive(0, 0, 0);
        cycles(3, "down crossing");

        // Down to zero and the 32-cycle clear
        cycles(60, "down to zero");
        drive(1, 0, 0);
        cycles(2, "up crossing at zero");

        // Up clamp at 255
        load_code(250);
        cycles(10, "below clamp");
        expect_code(255, "below clamp");

        // Test mode and its exit
        below = 1'b0;
        @(posedge clk);
        #10;
        test_en = 1'b1;
        test_code = 8'd77;
        @(negedge clk);
        check_outputs("test entry below low");
        cycles(2, "test synchroniser");
        below = 1'b1;
        #5;
        check_outputs("test_cmp follows below");
        cycles(3, "test mode");
        expect_code(77, "test code");
        drive(1, 0, 0);
        @(posedge clk);
        #10;
        test_en = 1'b0;
        @(negedge clk);
        check_outputs("test exit");
        cycles(11, "after test");
        drive(0, 0, 0);
        cycles(2, "first mean after test");

        // Upper halves the code and is ignored for the two edges after
        load_code(200);
        drive(0, 0, 0, 1);
        cycle("halving");
        expect_code(99, "halving");
        expect_sink(1, "halving");
        cycle("upper ignored");
        expect_code(98, "first edge after halving");
        cycle("upper ignored");
        expect_code(97, "second edge after halving");
        cycle("second halving");
        expect_code(48, "second halving");
        drive(0, 0, 0, 0);
        cycles(4, "sink held after halving");
        expect_sink(1, "sink held after halving");
        drive(1, 0, 0, 0);
        cycle("mean after halving");
        expect_code(45, "mean after halving");
        expect_sink(0, "sink released after halving");

        // Over clears the crossing register
        load_code(200);
        drive(0, 0, 1);
        drive(1, 0, 0);
        cycles(9, "below after over");
        drive(0, 0, 0);
        cycle("mean after over");
        expect_code(4, "mean after over");

        // 31 and 32 cycles held at zero
        load_code(100);
        cycles(130, "held at zero, short");
        drive(1, 0, 0);
        cycle("mean before clear");
        expect_code(50, "mean before clear");
        drive(0, 0, 0);
        load_code(100);
        cycles(131, "held at zero, long");
        drive(1, 0, 0);
        cycle("mean after clear");
        expect_code(0, "mean after clear");

        // Asynchronous reset mid-cycle
        reset_pulse(23);
        cycles(5, "after second reset");

        // A crossing after reset disarms the quartering
        drive(0, 0, 0);
        drive(1, 0, 0);
        drive(1, 1, 0);
        cycles(3, "under after a crossing");
        drive(1, 0, 0);
        begin
            int before_exit;

            before_exit = code;
            cycle("exit from under after a crossing");
            expect_code(before_exit + 1, "exit from under after a crossing");
        end

        // Random
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            int pick;

            @(posedge clk);
            #10;
            pick = draw(1000);
            over = (pick < 15);
            under = (pick >= 15 && pick < 90);
            upper = (draw(100) < 15);
            if (draw(100) < 20) below = ~below;
            if (draw(1000) < 5) test_en = ~test_en;
            if (draw(10) == 0) test_code = draw(256);
            if (draw(10000) < 3) begin
                rst_n = 1'b0;
                #13;
                rst_n = 1'b1;
            end
            @(negedge clk);
            check_outputs("random");
        end

        $display("unknown outputs: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
