// Controller RTL in the loop with the real-number plant, checked against its table
`timescale 1ns / 1ps

module ldo_ctrl_logic_tb;

    localparam int  PERIOD = 100;
    localparam real VREF = 0.900;
    localparam real BAND = 15e-3;
    localparam real LIGHT_LOAD = 20e-6;
    localparam real HEAVY_LOAD = 2e-3;

    localparam int  STARTUP_CYCLES = 8000;
    localparam int  STARTUP_HOLD_CYCLES = 2000;
    localparam int  STEP_SETTLE_CYCLES = 300;
    localparam int  STEP_RESET_DELAY = 12;
    localparam int  SETTLED_RESET_CYCLES = 50;
    localparam int  STEP_RUN_CYCLES = 3000;
    localparam int  STEP_HOLD_CYCLES = 1000;
    localparam int  TRACK_CYCLES = 2000;
    localparam int  TRACK_CODE = 200;
    localparam int  RAMP_SETTLE_CYCLES = 500;
    localparam int  RAMP_CYCLES = 140;
    localparam int  RAMP_RUN_CYCLES = 4000;

    // Clock as in the loop benches, rising at 50 ns and every 100 ns after
    logic clk = 1'b0;

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Plant and controller
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic [7:0] test_code = 8'd0;
    wire  [7:0] code;
    wire        test_cmp;
    wire        plant_below;
    wire        plant_under;
    wire        plant_over;
    real        vout;

    // The controller reads the plant's latches through these nets, which a check may force
    wire below = plant_below;
    wire under = plant_under;
    wire over = plant_over;

    ldo_plant plant (
        .clk   (clk),
        .code  (code),
        .below (plant_below),
        .under (plant_under),
        .over  (plant_over),
        .vout  (vout)
    );

    ldo_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .below     (below),
        .under     (under),
        .over      (over),
        .test_en   (test_en),
        .test_code (test_code),
        .code      (code),
        .test_cmp  (test_cmp)
    );

    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
    endfunction

    // Reference of the table
    // Written from the controller's case table, not from the RTL. Reset is released through two
    // synchroniser stages, and the crossing register is cleared at the 32nd edge in a row that sees
    // code 0, a mean taken at that same edge still using the old value.
    int       ref_code;
    int       ref_crossing;
    int       ref_zero_edges;
    bit       ref_below_prev;
    bit       ref_leaving_test;
    bit       ref_in_test;
    bit       ref_after_reset;
    bit [1:0] ref_sync;
    string    ref_case;
    int       ref_code_before;
    int       ref_crossing_before;
    int       ref_loaded_code;
    string    ref_inputs = "";

    // Cases reached, by name
    typedef enum int {
        OVER_CLEARS,
        UNDER_UP8,
        UNDER_CLAMPED,
        UNDER_HELD,
        CROSS_UP,
        CROSS_DOWN,
        CROSS_NO_CARRY,
        CROSS_CARRY,
        CROSS_ODD,
        BELOW_UP1,
        BELOW_HELD,
        ABOVE_DOWN1,
        ABOVE_HELD,
        STALE_CLEAR,
        TEST_FOLLOWS,
        FIRST_MEAN,
        UNDER_AT_CROSSING,
        RESET_BELOW,
        CASE_COUNT
    } case_name;

    string case_text [CASE_COUNT] = '{
        "over clears a crossing register in use",
        "under, code + 8",
        "under clamped to 255",
        "under held at 255",
        "crossing upward",
        "crossing downward",
        "crossing, sum within eight bits",
        "crossing, nine-bit sum carries",
        "crossing, odd sum truncated",
        "below, code + 1",
        "below held at 255",
        "above, code - 1",
        "above held at 0",
        "crossing register cleared after 32 cycles at 0",
        "test mode follows test_code",
        "first mean after test mode from the loaded code",
        "under at a crossing, crossing register held",
        "first edge after reset below VREF and above VREF_L"
    };

    int reached [CASE_COUNT];
    bit first_mean_pending = 1'b0;

    initial foreach (reached[index]) reached[index] = 0;

    function automatic void reach(input case_name name);
        reached[name]++;
    endfunction

    function automatic void reference_reset();
        ref_sync = 2'b00;
        ref_code = 0;
        ref_crossing = 0;
        ref_zero_edges = 0;
        ref_below_prev = 1'b1;
        ref_leaving_test = 1'b0;
        ref_in_test = 1'b0;
        ref_after_reset = 1'b1;
        ref_case = "reset";
    endfunction

    function automatic void reference_step();
        int  crossing_now;
        int  held;
        int  sum;
        int  next_code;
        int  next_crossing;
        bit  stale;

        ref_code_before = ref_code;
        ref_inputs = $sformatf("below %b under %b over %b test_en %b", below, under, over, test_en);
        ref_zero_edges = (ref_code == 0) ? ref_zero_edges + 1 : 0;
        stale = (ref_zero_edges >= 32);

        // Leaving test mode loads the crossing register with the code
        if (ref_leaving_test) ref_loaded_code = ref_code;
        crossing_now = ref_leaving_test ? ref_code : ref_crossing;
        ref_crossing_before = crossing_now;
        held = stale ? 0 : crossing_now;
        if (ref_after_reset && below && !under && !over && !test_en) reach(RESET_BELOW);
        ref_after_reset = 1'b0;

        if (test_en) begin
            ref_case = "test mode";
            next_code = test_code;
            next_crossing = test_code;
            reach(TEST_FOLLOWS);
        end else if (over) begin
            ref_case = "over";
            next_code = 0;
            next_crossing = 0;
            if (crossing_now != 0) reach(OVER_CLEARS);
        end else if (under) begin
            ref_case = "under";
            next_code = ref_code + 8;
            if (next_code > 255) begin
                next_code = 255;
                if (ref_code == 255) reach(UNDER_HELD);
                else reach(UNDER_CLAMPED);
            end else begin
                reach(UNDER_UP8);
            end
            next_crossing = held;
            if (below != ref_below_prev) reach(UNDER_AT_CROSSING);
        end else if (below != ref_below_prev) begin
            ref_case = "crossing";
            sum = ref_code + crossing_now;
            next_code = sum / 2;
            next_crossing = next_code;
            if (below) reach(CROSS_DOWN);
            else reach(CROSS_UP);
            if (sum > 255) reach(CROSS_CARRY);
            else reach(CROSS_NO_CARRY);
            if (sum % 2 == 1) reach(CROSS_ODD);
            if (first_mean_pending) begin
                first_mean_pending = 1'b0;
                if (crossing_now == ref_loaded_code) reach(FIRST_MEAN);
            end
        end else if (below) begin
            ref_case = "below";
            next_code = (ref_code == 255) ? 255 : ref_code + 1;
            next_crossing = held;
            if (ref_code == 255) reach(BELOW_HELD);
            else reach(BELOW_UP1);
        end else begin
            ref_case = "above";
            next_code = (ref_code == 0) ? 0 : ref_code - 1;
            next_crossing = held;
            if (ref_code == 0) reach(ABOVE_HELD);
            else reach(ABOVE_DOWN1);
        end

        if (stale && crossing_now != 0 && !test_en && ref_case != "over" && ref_case != "crossing")
            reach(STALE_CLEAR);

        if (!test_en && ref_in_test) first_mean_pending = 1'b1;
        ref_leaving_test = test_en;
        ref_in_test = test_en;
        ref_code = next_code;
        ref_crossing = next_crossing;
        ref_below_prev = below;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_reset();
        end else begin
            if (ref_sync[1]) reference_step();
            else ref_case = "reset release";
            ref_sync = {ref_sync[0], 1'b1};
        end
    end

    // Every cycle against the reference
    // After a mismatch the reference takes the controller's state, so that each later cycle is
    // judged on its own step.
    always @(negedge clk) begin
        string state;

        state = $sformatf("code was %0d, crossing %0d, %s", ref_code_before, ref_crossing_before, ref_inputs);
        if ($isunknown(code) || code !== ref_code[7:0]) begin
            fail($sformatf("%s: code %0d, expected %0d (%s)", ref_case, code, ref_code, state));
            ref_code = code;
        end
        if (!ref_in_test && dut.crossing !== ref_crossing[7:0]) begin
            fail($sformatf("%s: crossing register %0d, expected %0d (%s)",
                           ref_case, dut.crossing, ref_crossing, state));
            ref_crossing = dut.crossing;
        end
        if (test_cmp !== (test_en & below))
            fail($sformatf("test_cmp %b with test_en %b and below %b", test_cmp, test_en, below));
    end

    // Drive and wait
    // Pins change 10 ns after a rising edge, well inside the cycle.
    task automatic after_edge(input int cycles = 1);
        repeat (cycles) @(posedge clk);
        #10;
    endtask

    function automatic int code_for_load(input real amps);
        int  best;
        real best_error;
        real error;

        best = 0;
        best_error = 1.0;
        for (int candidate = 0; candidate < 256; candidate++) begin
            error = plant.i_code[candidate] - amps;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best = candidate;
                best_error = error;
            end
        end
        return best;
    endfunction

    // The loop starts at VREF from the code that carries the load, loaded through test mode
    // VOUT is set once the loaded code drives the array, so that the run does not depend on the
    // code that the previous run left.
    task automatic start_settled(input real amps);
        after_edge();
        test_en = 1'b1;
        test_code = code_for_load(amps);
        plant.set_load(amps);
        after_edge();
        plant.set_vout(VREF);
        after_edge();
        test_en = 1'b0;
    endtask

    // Band watch
    // band_entry_cycle is the cycle at which VOUT last entered VREF +- 15 mV and stayed there.
    int  cycle = 0;
    int  band_entry_cycle = -1;
    bit  band_watch = 1'b0;
    real peak_above = 0.0;
    bit  peak_watch = 1'b0;

    always @(posedge clk) cycle++;

    always @(vout) begin
        if (band_watch) begin
            if (vout > VREF + BAND || vout < VREF - BAND) band_entry_cycle = -1;
            else if (band_entry_cycle < 0) band_entry_cycle = cycle;
        end
        if (peak_watch && vout - VREF > peak_above) peak_above = vout - VREF;
    end

    function automatic void check_band(input string what, input string since, input int first_cycle,
                                       input int hold_cycles);
        if (band_entry_cycle < 0)
            fail($sformatf("%s: VOUT %0.1f mV from VREF at the end of the record", what, (vout - VREF) * 1e3));
        else if (band_entry_cycle > cycle - hold_cycles)
            fail($sformatf("%s: VOUT within 15 mV of VREF only for the last %0d cycles, %0d needed",
                           what, cycle - band_entry_cycle, hold_cycles));
        else
            $display("%s: VOUT within 15 mV of VREF from %0.1f us after %s on", what,
                     (band_entry_cycle - first_cycle) * PERIOD / 1000.0, since);
    endfunction

    // Start-up from 0 V at 20 uA, reset released at 1 us
    task automatic run_startup();
        int  reset_cycle;
        int  over_cycle;
        bit  reached_low;

        plant.set_load(LIGHT_LOAD);
        plant.set_vout(0.0);
        #(1000 - $realtime);
        rst_n = 1'b1;
        reset_cycle = cycle;
        over_cycle = -1;
        reached_low = 1'b0;
        for (int count = 0; count < STARTUP_CYCLES; count++) begin
            if (band_watch && band_entry_cycle >= 0 && cycle - band_entry_cycle >= STARTUP_HOLD_CYCLES) break;
            after_edge();
            if (!reached_low && vout >= 0.8775) begin
                reached_low = 1'b1;
                $display("start-up: VOUT at VREF_L %0.1f us after reset", (cycle - reset_cycle) * PERIOD / 1000.0);
            end
            if (over && over_cycle < 0) begin
                over_cycle = cycle;
                band_entry_cycle = -1;
                band_watch = 1'b1;
            end
        end
        band_watch = 1'b0;
        if (over_cycle < 0) begin
            fail("start-up: no over-voltage event, so its recovery was not exercised");
        end else begin
            $display("start-up: first over-voltage event %0.1f us after reset", (over_cycle - reset_cycle) * PERIOD / 1000.0);
            check_band("start-up recovery", "the first over-voltage event", over_cycle, STARTUP_HOLD_CYCLES);
        end
    endtask

    // Reset asserted while the code climbs after a step from 20 uA to 2 mA
    task automatic run_reset_in_step();
        int step_cycle;

        // Reset held long enough for VOUT to fall below VREF at 20 uA, so that the first edge
        // after the release sees below with the previous decision as reset left it
        start_settled(LIGHT_LOAD);
        after_edge(STEP_SETTLE_CYCLES);
        #17;
        rst_n = 1'b0;
        after_edge(SETTLED_RESET_CYCLES);
        rst_n = 1'b1;
        after_edge(STEP_SETTLE_CYCLES);

        // 100 ns edge in ten steps
        for (int part = 1; part <= 10; part++) begin
            plant.set_load(LIGHT_LOAD + (HEAVY_LOAD - LIGHT_LOAD) * part / 10.0);
            #(PERIOD / 10);
        end
        step_cycle = cycle;

        repeat (STEP_RESET_DELAY) @(posedge clk);
        #37;
        if (code == 8'd0) fail("reset in step: the code was already 0 when reset was asserted");
        rst_n = 1'b0;
        #1;
        if (code !== 8'd0) fail($sformatf("reset in step: code %0d 1 ns after rst_n fell", code));
        repeat (3) @(posedge clk);
        #26;
        rst_n = 1'b1;

        band_entry_cycle = -1;
        band_watch = 1'b1;
        after_edge(STEP_RUN_CYCLES);
        band_watch = 1'b0;
        check_band("recovery from reset in a step", "the step", step_cycle, STEP_HOLD_CYCLES);
    endtask

    // Test mode entered from the running loop, then left at a heavy load
    // The load is the current of code 200, beyond the 2 mA maximum, so that the codes at the
    // crossings after the exit sit near 200 and their nine-bit sums carry.
    task automatic run_test_mode();
        int walk [6] = '{37, 0, 255, 128, 1, 254};

        after_edge();
        test_en = 1'b1;
        foreach (walk[index]) begin
            test_code = walk[index];
            after_edge();
            if (code !== test_code)
                fail($sformatf("test mode: code %0d one edge after test_code %0d", code, test_code));
        end

        plant.set_load(plant.i_code[TRACK_CODE]);
        test_code = TRACK_CODE;
        after_edge(5);
        test_en = 1'b0;
        after_edge(TRACK_CYCLES);
        force_under_at_crossing();
        after_edge(TRACK_CYCLES / 4);
    endtask

    // Under and a downward crossing at one edge
    // VOUT would have to fall 22.5 mV in one cycle, which no load of the specification does, so
    // below and under are forced high for exactly one edge. The edge before must have seen below
    // low, and the code must stand at least 2 from the crossing register, or a mean written there
    // by mistake could equal the held value.
    task automatic force_under_at_crossing();
        int tries;

        tries = 0;
        while (!(ref_below_prev == 1'b0 && (ref_code - ref_crossing > 1 || ref_crossing - ref_code > 1))
               && tries < 1000) begin
            after_edge();
            tries++;
        end
        if (tries == 1000) begin
            fail("forced under at a crossing: no cycle above VREF with the code 2 from the crossing register");
        end else begin
            force below = 1'b1;
            force under = 1'b1;
            after_edge();
            release below;
            release under;
        end
    endtask

    // The falling_load_rise case: 2 mA ramped to 20 uA over 14 us, then constant
    task automatic run_falling_ramp();
        int  ramp_end;
        bit  returned;

        start_settled(HEAVY_LOAD);
        after_edge(RAMP_SETTLE_CYCLES);
        for (int count = 1; count <= RAMP_CYCLES; count++) begin
            plant.set_load(HEAVY_LOAD - (HEAVY_LOAD - LIGHT_LOAD) * count / RAMP_CYCLES);
            after_edge();
        end
        ramp_end = cycle;

        returned = 1'b0;
        for (int count = 0; count < RAMP_RUN_CYCLES - RAMP_CYCLES; count++) begin
            if (!returned && vout <= VREF) begin
                returned = 1'b1;
                peak_above = 0.0;
                peak_watch = 1'b1;
                $display("falling load: VOUT back at VREF %0.1f us after the ramp", (cycle - ramp_end) * PERIOD / 1000.0);
            end
            after_edge();
        end
        peak_watch = 1'b0;
        if (!returned) fail("falling load: VOUT never returned to VREF after the ramp");
        else if (peak_above > BAND)
            fail($sformatf("falling load: VOUT rose %0.2f mV above VREF after its return", peak_above * 1e3));
        else
            $display("falling load: VOUT at most %0.2f mV above VREF after its return", peak_above * 1e3);
    endtask

    initial begin
        reference_reset();
        run_startup();
        run_reset_in_step();
        run_test_mode();
        run_falling_ramp();

        // Cases that the runs must reach
        for (int index = 0; index < CASE_COUNT; index++) begin
            if (reached[index] == 0) fail($sformatf("case never reached: %s", case_text[index]));
            else $display("case reached %0d times: %s", reached[index], case_text[index]);
        end

        $display("failures = %0d", failures);
        $display("logic testbench finished");
        $finish;
    end

endmodule
