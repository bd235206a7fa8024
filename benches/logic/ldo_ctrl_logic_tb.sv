// Controller RTL in the loop with the real-number plant, checked against its table
`timescale 1ns / 1ps

module ldo_ctrl_logic_tb;

    localparam int  PERIOD = 100;
    localparam real VREF = 0.900;
    localparam real VREF_L = 0.8775;
    localparam real BAND = 15e-3;
    localparam real LIGHT_LOAD = 20e-6;
    localparam real MID_LOAD = 1e-3;
    localparam real HEAVY_LOAD = 2e-3;

    localparam int  STARTUP_CYCLES = 8000;
    localparam int  STARTUP_HOLD_CYCLES = 2000;
    localparam int  STEP_SETTLE_CYCLES = 300;
    localparam int  STEP_RESET_DELAY = 12;
    localparam int  SETTLED_RESET_CYCLES = 50;
    localparam int  REGULATED_RESET_CYCLES = 3;
    localparam int  REGULATED_RUN_CYCLES = 2000;
    localparam int  STEP_RUN_CYCLES = 3000;
    localparam int  STEP_HOLD_CYCLES = 1000;
    localparam int  TRACK_CYCLES = 2000;
    localparam int  TRACK_CODE = 200;
    localparam int  EXIT_PHASES = 100;
    localparam int  EXIT_FIRST_CODE = 8'h78;
    localparam int  EXIT_SECOND_CODE = 8'h87;
    localparam int  EXIT_CROSSING_CYCLES = 400;
    localparam int  RAMP_SETTLE_CYCLES = 500;
    localparam int  RAMP_CYCLES = 140;
    localparam int  RAMP_RUN_CYCLES = 4000;
    localparam int  RELEASE_SETTLE_CYCLES = 500;
    localparam int  RELEASE_RUN_CYCLES = 2000;
    localparam int  RELEASE_HOLD_CYCLES = 1500;
    localparam int  FORCED_SETTLE_CYCLES = 300;
    localparam int  OVERLOAD_CYCLES = 100;
    localparam int  RANDOM_CYCLES = 5000;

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
    wire        sink;
    wire        test_cmp;
    wire        plant_below;
    wire        plant_under;
    wire        plant_over;
    wire        plant_upper;
    real        vout;

    // The controller reads the plant's latches through these nets, which a check may force
    wire below = plant_below;
    wire under = plant_under;
    wire over = plant_over;
    wire upper = plant_upper;

    ldo_plant plant (
        .clk   (clk),
        .code  (code),
        .sink  (sink),
        .below (plant_below),
        .under (plant_under),
        .over  (plant_over),
        .upper (plant_upper),
        .vout  (vout)
    );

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

    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
    endfunction

    // Reference of the table
    // Written from the controller's case table, not from the RTL. Reset is released through two
    // synchroniser stages, test_en passes two more and test_code one register, and the crossing
    // register is cleared at the 32nd edge in a row that sees code 0, a mean taken at that same edge
    // still using the old value.
    int       ref_code;
    int       ref_crossing;
    int       ref_zero_edges;
    bit       ref_below_prev;
    bit       ref_under_prev;
    bit       ref_armed;
    bit       ref_halved_last;
    bit       ref_halved_before;
    bit       ref_sink;
    bit       ref_in_test;
    bit       ref_after_reset;
    bit       ref_crossed_since_reset;
    bit [1:0] ref_sync;
    bit [1:0] ref_test_sync;
    int       ref_test_value;
    string    ref_case;
    int       ref_code_before;
    int       ref_crossing_before;
    int       ref_loaded_code;
    string    ref_inputs = "";
    bit       ref_quartered_since_reset;
    int       ref_halvings = 0;
    int       ref_quarters = 0;
    int       edge_count = 0;
    int       last_halving_edge = -100;

    // Cases reached, by name
    typedef enum int {
        OVER_CLEARS,
        OVER_SINK_ON,
        OVER_WITH_UNDER,
        OVER_CROSS_UP,
        OVER_CROSS_DOWN,
        OVER_WITH_BELOW,
        UNDER_UP8,
        UNDER_CLAMPED,
        UNDER_HELD,
        QUARTER,
        QUARTER_DISARMED,
        EXIT_WITHOUT_QUARTER,
        UPPER_HALVES,
        UPPER_IGNORED_FIRST,
        UPPER_IGNORED_SECOND,
        UPPER_AGAIN,
        CROSS_UP,
        CROSS_DOWN,
        CROSS_NO_CARRY,
        CROSS_CARRY,
        CROSS_ODD,
        BELOW_UP1,
        BELOW_HELD,
        ABOVE_DOWN1,
        ABOVE_HELD,
        SINK_HELD,
        SINK_RELEASED,
        STALE_CLEAR,
        TEST_FOLLOWS,
        TEST_SINK_OFF,
        TEST_CLEARS_HISTORY,
        FIRST_MEAN,
        UNDER_AT_CROSSING,
        RESET_BELOW,
        CASE_COUNT
    } case_name;

    string case_text [CASE_COUNT] = '{
        "over clears a crossing register in use",
        "over turns the sink on",
        "over with under at one edge",
        "over at an upward crossing",
        "over at a downward crossing",
        "over with below and no crossing",
        "under, code + 8",
        "under clamped to 255",
        "under held at 255",
        "first exit from under after reset, code / 4",
        "exit from under after reset with the quartering disarmed by a crossing",
        "exit from under with the quartering used or disarmed",
        "upper halves the code and loads the crossing register",
        "upper ignored at the first edge after a halving",
        "upper ignored at the second edge after a halving",
        "upper halves again at the third edge after a halving",
        "crossing upward",
        "crossing downward",
        "crossing, sum within eight bits",
        "crossing, nine-bit sum carries",
        "crossing, odd sum truncated",
        "below, code + 1",
        "below held at 255",
        "above, code - 1",
        "above held at 0",
        "sink held above VREF with the code falling",
        "sink turned off by a downward crossing",
        "crossing register cleared after 32 cycles at 0",
        "test mode follows test_code",
        "test mode turns the sink off",
        "test mode clears the halving history",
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
        ref_test_sync = 2'b00;
        ref_test_value = 0;
        ref_code = 0;
        ref_crossing = 0;
        ref_zero_edges = 0;
        ref_below_prev = 1'b1;
        ref_under_prev = 1'b0;
        ref_armed = 1'b1;
        ref_halved_last = 1'b0;
        ref_halved_before = 1'b0;
        ref_sink = 1'b0;
        ref_in_test = 1'b0;
        ref_after_reset = 1'b1;
        ref_crossed_since_reset = 1'b0;
        ref_quartered_since_reset = 1'b0;
        last_halving_edge = -100;
        ref_case = "reset";
    endfunction

    function automatic void reference_step();
        int  crossing_now;
        int  held;
        int  sum;
        int  next_code;
        int  next_crossing;
        bit  next_sink;
        bit  next_armed;
        bit  halving;
        bit  history_kept;
        bit  stale;
        bit  crossed;
        bit  test_mode;

        ref_code_before = ref_code;
        ref_inputs = $sformatf("below %b under %b over %b upper %b test_en %b sink %b",
                               below, under, over, upper, test_en, ref_sink);
        ref_zero_edges = (ref_code == 0) ? ref_zero_edges + 1 : 0;
        stale = (ref_zero_edges >= 32);
        test_mode = ref_test_sync[1];
        crossed = (below != ref_below_prev);

        // Leaving test mode loads the crossing register with the code
        if (ref_in_test && !test_mode) ref_loaded_code = ref_code;
        crossing_now = (ref_in_test && !test_mode) ? ref_code : ref_crossing;
        ref_crossing_before = crossing_now;
        held = stale ? 0 : crossing_now;
        if (ref_after_reset && below && !under && !over && !test_mode) reach(RESET_BELOW);
        ref_after_reset = 1'b0;

        next_code = (ref_code == 0) ? 0 : ref_code - 1;
        next_crossing = held;
        next_sink = ref_sink;
        next_armed = ref_armed && !crossed;
        halving = 1'b0;
        history_kept = 1'b1;

        if (test_mode) begin
            ref_case = "test mode";
            next_code = ref_test_value;
            next_crossing = ref_test_value;
            next_sink = 1'b0;
            next_armed = ref_armed;
            history_kept = 1'b0;
            reach(TEST_FOLLOWS);
            if (ref_sink) reach(TEST_SINK_OFF);
            if (ref_halved_last || ref_halved_before) reach(TEST_CLEARS_HISTORY);
            last_halving_edge = -100;
        end else if (over) begin
            ref_case = "over";
            next_code = 0;
            next_crossing = 0;
            next_sink = 1'b1;
            if (crossing_now != 0) reach(OVER_CLEARS);
            if (!ref_sink) reach(OVER_SINK_ON);
            if (under) reach(OVER_WITH_UNDER);
            if (crossed && below) reach(OVER_CROSS_DOWN);
            if (crossed && !below) reach(OVER_CROSS_UP);
            if (!crossed && below && !under) reach(OVER_WITH_BELOW);
        end else if (under) begin
            ref_case = "under";
            next_code = ref_code + 8;
            next_sink = 1'b0;
            if (next_code > 255) begin
                next_code = 255;
                if (ref_code == 255) reach(UNDER_HELD);
                else reach(UNDER_CLAMPED);
            end else begin
                reach(UNDER_UP8);
            end
            if (crossed) reach(UNDER_AT_CROSSING);
        end else if (ref_under_prev && ref_armed) begin
            ref_case = "quarter";
            next_code = ref_code / 4;
            next_sink = 1'b0;
            next_armed = 1'b0;
            ref_quarters++;
            ref_quartered_since_reset = 1'b1;
            reach(QUARTER);
        end else if (upper && !ref_halved_last && !ref_halved_before) begin
            ref_case = "upper";
            next_code = ref_code / 2;
            next_crossing = next_code;
            next_sink = 1'b1;
            halving = 1'b1;
            ref_halvings++;
            if (crossing_now != next_code) reach(UPPER_HALVES);
        end else if (crossed) begin
            ref_case = "crossing";
            sum = ref_code + crossing_now;
            next_code = sum / 2;
            next_crossing = next_code;
            next_sink = 1'b0;
            if (below) reach(CROSS_DOWN);
            else reach(CROSS_UP);
            if (sum > 255) reach(CROSS_CARRY);
            else reach(CROSS_NO_CARRY);
            if (sum % 2 == 1) reach(CROSS_ODD);
            if (below && ref_sink) reach(SINK_RELEASED);
            if (first_mean_pending) begin
                first_mean_pending = 1'b0;
                if (crossing_now == ref_loaded_code) reach(FIRST_MEAN);
            end
        end else if (below) begin
            ref_case = "below";
            next_code = (ref_code == 255) ? 255 : ref_code + 1;
            next_sink = 1'b0;
            if (ref_code == 255) reach(BELOW_HELD);
            else reach(BELOW_UP1);
        end else begin
            ref_case = "above";
            if (ref_code == 0) reach(ABOVE_HELD);
            else reach(ABOVE_DOWN1);
            if (ref_sink) reach(SINK_HELD);
        end

        // Exits from under that do not quarter, and upper seen within three edges of a halving
        if (!test_mode && !over && !under && ref_under_prev && !ref_armed) begin
            reach(EXIT_WITHOUT_QUARTER);
            if (ref_crossed_since_reset && !ref_quartered_since_reset) reach(QUARTER_DISARMED);
        end
        if (!test_mode && !over && !under && !(ref_under_prev && ref_armed) && upper) begin
            if (ref_halved_last) reach(UPPER_IGNORED_FIRST);
            else if (ref_halved_before) reach(UPPER_IGNORED_SECOND);
        end
        if (halving && edge_count - last_halving_edge == 3) reach(UPPER_AGAIN);
        if (halving) last_halving_edge = edge_count;

        if (stale && crossing_now != 0 && !test_mode && ref_case != "over" && ref_case != "crossing"
            && ref_case != "upper")
            reach(STALE_CLEAR);
        if (!test_mode && crossed) ref_crossed_since_reset = 1'b1;

        if (!test_mode && ref_in_test) first_mean_pending = 1'b1;
        ref_in_test = test_mode;
        ref_code = next_code;
        ref_crossing = next_crossing;
        ref_sink = next_sink;
        ref_armed = next_armed;
        ref_halved_before = history_kept && ref_halved_last;
        ref_halved_last = halving;
        ref_below_prev = below;
        ref_under_prev = under;
        ref_test_sync = {ref_test_sync[0], test_en};
        ref_test_value = test_code;
    endfunction

    // Sink watch
    // Outside forced and random inputs, an edge that starts with the sink on and VOUT above VREF
    // must keep the sink on and must not raise the code.
    int  nonphysical_edges = 0;
    bit  watch_sink = 1'b0;
    int  watch_code = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_reset();
            watch_sink = 1'b0;
        end else begin
            edge_count++;
            watch_sink = (nonphysical_edges == 0) && ref_sync[1] && ref_sink && !below && !ref_test_sync[1];
            watch_code = ref_code;
            if (nonphysical_edges > 0) nonphysical_edges--;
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
        if (dut.crossing !== ref_crossing[7:0]) begin
            fail($sformatf("%s: crossing register %0d, expected %0d (%s)",
                           ref_case, dut.crossing, ref_crossing, state));
            ref_crossing = dut.crossing;
        end
        if (sink !== ref_sink) begin
            fail($sformatf("%s: sink %b, expected %b (%s)", ref_case, sink, ref_sink, state));
            ref_sink = sink;
        end
        if (test_cmp !== (ref_test_sync[1] & below))
            fail($sformatf("test_cmp %b with test mode %b and below %b", test_cmp, ref_test_sync[1], below));
        if (watch_sink && (sink !== 1'b1 || code > watch_code))
            fail($sformatf("sink on above VREF: sink %b and code %0d after code %0d", sink, code, watch_code));
        watch_sink = 1'b0;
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
    // The code follows test_code from the third edge after test_en rises. VOUT is set once the
    // loaded code drives the array, so that the run does not depend on the code that the previous
    // run left.
    task automatic start_settled(input real amps);
        after_edge();
        test_en = 1'b1;
        test_code = code_for_load(amps);
        plant.set_load(amps);
        after_edge(3);
        plant.set_vout(VREF);
        test_en = 1'b0;
        after_edge(2);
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

    // Load changed in ten parts over one cycle
    task automatic load_edge(input real from, input real to);
        for (int part = 1; part <= 10; part++) begin
            plant.set_load(from + (to - from) * part / 10.0);
            #(PERIOD / 10);
        end
    endtask

    // Start-up from 0 V at 20 uA, reset released at 1 us
    task automatic run_startup();
        int  reset_cycle;
        int  low_cycle;
        int  over_events;

        plant.set_load(LIGHT_LOAD);
        plant.set_vout(0.0);
        #(1000 - $realtime);
        rst_n = 1'b1;
        reset_cycle = cycle;
        low_cycle = -1;
        over_events = 0;
        peak_above = 0.0;
        for (int count = 0; count < STARTUP_CYCLES; count++) begin
            if (band_watch && band_entry_cycle >= 0 && cycle - band_entry_cycle >= STARTUP_HOLD_CYCLES) break;
            after_edge();
            if (over) over_events++;
            if (low_cycle < 0 && vout >= VREF_L) begin
                low_cycle = cycle;
                band_entry_cycle = -1;
                band_watch = 1'b1;
                peak_watch = 1'b1;
                $display("start-up: VOUT at VREF_L %0.1f us after reset", (cycle - reset_cycle) * PERIOD / 1000.0);
            end
        end
        band_watch = 1'b0;
        peak_watch = 1'b0;
        if (low_cycle < 0) begin
            fail("start-up: VOUT never reached VREF_L");
        end else begin
            $display("start-up: VOUT at most %0.2f mV above VREF, %0d edges with over", peak_above * 1e3, over_events);
            check_band("start-up", "VREF_L", low_cycle, STARTUP_HOLD_CYCLES);
        end
        if (ref_quarters != 1) fail($sformatf("start-up: %0d quarterings, one expected", ref_quarters));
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

        load_edge(LIGHT_LOAD, HEAVY_LOAD);
        step_cycle = cycle;

        repeat (STEP_RESET_DELAY) @(posedge clk);
        #37;
        if (code == 8'd0) fail("reset in step: the code was already 0 when reset was asserted");
        rst_n = 1'b0;
        #1;
        if (code !== 8'd0 || sink !== 1'b0)
            fail($sformatf("reset in step: code %0d and sink %b 1 ns after rst_n fell", code, sink));
        repeat (3) @(posedge clk);
        #26;
        rst_n = 1'b1;

        band_entry_cycle = -1;
        band_watch = 1'b1;
        after_edge(STEP_RUN_CYCLES);
        band_watch = 1'b0;
        check_band("recovery from reset in a step", "the step", step_cycle, STEP_HOLD_CYCLES);
    endtask

    // Reset while regulated at 20 uA, then a step to 2 mA
    // The crossings after the release disarm the quartering, so the exit from under in the step must
    // not quarter the code.
    task automatic run_reset_regulated();
        int step_cycle;
        int quarters_before;
        int disarmed_before;

        start_settled(LIGHT_LOAD);
        after_edge(STEP_SETTLE_CYCLES);
        #31;
        rst_n = 1'b0;
        after_edge(REGULATED_RESET_CYCLES);
        rst_n = 1'b1;
        after_edge(STEP_SETTLE_CYCLES);
        if (!ref_crossed_since_reset) fail("reset while regulated: no crossing after the release");

        quarters_before = ref_quarters;
        disarmed_before = reached[QUARTER_DISARMED];
        load_edge(LIGHT_LOAD, HEAVY_LOAD);
        step_cycle = cycle;
        band_entry_cycle = -1;
        band_watch = 1'b1;
        after_edge(REGULATED_RUN_CYCLES);
        band_watch = 1'b0;
        if (ref_quarters != quarters_before)
            fail($sformatf("reset while regulated: %0d quarterings after a crossing disarmed it",
                           ref_quarters - quarters_before));
        if (reached[QUARTER_DISARMED] == disarmed_before)
            fail("reset while regulated: no exit from under with the quartering disarmed by a crossing");
        check_band("step after a reset while regulated", "the step", step_cycle, STEP_HOLD_CYCLES);
    endtask

    // Test mode entered from the running loop, then left at a heavy load
    // The load is the current of code 200, beyond the 2 mA maximum, so that the codes at the
    // crossings after the exit sit near 200 and their nine-bit sums carry.
    task automatic run_test_mode();
        int walk [6] = '{37, 0, 255, 128, 1, 254};

        after_edge();
        test_en = 1'b1;
        after_edge(2);
        foreach (walk[index]) begin
            test_code = walk[index];
            after_edge();
            if (index > 0 && code !== walk[index - 1])
                fail($sformatf("test mode: code %0d one edge after test_code %0d was registered", code, walk[index - 1]));
        end
        after_edge();
        if (code !== walk[5])
            fail($sformatf("test mode: code %0d one edge after test_code %0d was registered", code, walk[5]));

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
            nonphysical_edges = 2;
            force below = 1'b1;
            force under = 1'b1;
            after_edge();
            release below;
            release under;
        end
    endtask

    // test_en released at every phase of the clock
    // test_code moves from one code to another at the same instant, so a code after the exit that
    // is neither of the two is a mix. The crossing register must hold the code at the exit, and the
    // first crossing after it must take its mean from that code.
    task automatic run_test_exits();
        int loaded;
        int count;
        bit crossed;

        for (int phase = 0; phase < EXIT_PHASES; phase++) begin
            after_edge();
            test_en = 1'b1;
            test_code = EXIT_FIRST_CODE;
            plant.set_load((plant.i_code[EXIT_FIRST_CODE] + plant.i_code[EXIT_SECOND_CODE]) / 2.0);
            after_edge(3);
            plant.set_vout(VREF);
            @(posedge clk);
            #(phase + 0.5);
            test_en = 1'b0;
            test_code = EXIT_SECOND_CODE;

            // Last edge in test mode
            count = 0;
            do begin
                after_edge();
                count++;
            end while (ref_test_sync[1] && count < 5);
            loaded = code;
            if (ref_test_sync[1]) fail($sformatf("test exit at phase %0d ns: still in test mode", phase));
            if (loaded != EXIT_FIRST_CODE && loaded != EXIT_SECOND_CODE)
                fail($sformatf("test exit at phase %0d ns: code %0d is a mix of %0d and %0d",
                               phase, loaded, EXIT_FIRST_CODE, EXIT_SECOND_CODE));
            if (dut.crossing !== loaded[7:0])
                fail($sformatf("test exit at phase %0d ns: crossing register %0d after leaving at code %0d",
                               phase, dut.crossing, loaded));

            // The first crossing in normal mode, unless over or upper clears or loads the register first
            crossed = 1'b0;
            count = 0;
            while (!crossed && count < EXIT_CROSSING_CYCLES && ref_case != "over" && ref_case != "upper") begin
                after_edge();
                crossed = (ref_case == "crossing");
                count++;
            end
            if (!crossed) begin
                fail($sformatf("test exit at phase %0d ns: no crossing came first after the exit (%s)", phase, ref_case));
            end else if (ref_crossing_before != loaded) begin
                fail($sformatf("test exit at phase %0d ns: first mean from %0d, the loaded code was %0d",
                               phase, ref_crossing_before, loaded));
            end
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

    // Load release from 2 mA in one cycle, to 20 uA or to 1 mA
    // VOUT must come back within 15 mV of VREF and stay there. A partial release must be caught by
    // one halving, because upper still reads high at the two edges after it.
    task automatic run_release(input real to, input string what, input bit one_halving);
        int  release_cycle;
        int  halvings_before;
        int  halvings;
        real settled;

        start_settled(HEAVY_LOAD);
        after_edge(RELEASE_SETTLE_CYCLES);
        settled = vout;
        halvings_before = ref_halvings;
        peak_above = 0.0;
        peak_watch = 1'b1;
        load_edge(HEAVY_LOAD, to);
        release_cycle = cycle;
        band_entry_cycle = -1;
        band_watch = 1'b1;
        after_edge(RELEASE_RUN_CYCLES);
        band_watch = 1'b0;
        peak_watch = 1'b0;
        halvings = ref_halvings - halvings_before;
        $display("%s: VOUT at most %0.2f mV above VREF (%0.2f mV above its settled value), %0d halvings",
                 what, peak_above * 1e3, (peak_above + VREF - settled) * 1e3, halvings);
        check_band(what, "the release", release_cycle, RELEASE_HOLD_CYCLES);
        if (halvings == 0) fail($sformatf("%s: upper never halved the code", what));
        if (one_halving && halvings > 1) fail($sformatf("%s: %0d halvings, at most one allowed", what, halvings));
    endtask

    // Forced comparator decisions
    // A force follows these variables, so that a later change needs no new force.
    bit forced_below;
    bit forced_under;
    bit forced_over;
    bit forced_upper;

    task automatic force_decisions();
        force below = forced_below;
        force under = forced_under;
        force over = forced_over;
        force upper = forced_upper;
    endtask

    task automatic release_decisions();
        release below;
        release under;
        release over;
        release upper;
    endtask

    // A load 1% above full scale, which holds the code at 255 while VOUT sinks slowly below VREF
    task automatic run_overload();
        start_settled(plant.i_code[255] * 1.01);
        after_edge(OVERLOAD_CYCLES);
        if (code !== 8'd255) fail($sformatf("overload: code %0d, not 255", code));
    endtask

    // One edge of forced decisions
    task automatic force_edge(input bit next_below, input bit next_under, input bit next_over,
                              input bit next_upper);
        nonphysical_edges = 2;
        forced_below = next_below;
        forced_under = next_under;
        forced_over = next_over;
        forced_upper = next_upper;
        force_decisions();
        after_edge();
        release_decisions();
    endtask

    // Wait at 1 mA for an edge that saw below at the given level with the sink off
    task automatic wait_below(input bit level, input string what);
        int tries;

        tries = 0;
        while (!(ref_below_prev == level && !ref_sink) && tries < 1000) begin
            after_edge();
            tries++;
        end
        if (tries == 1000) fail($sformatf("%s: no edge with below %b and the sink off", what, level));
    endtask

    // Over together with other decisions, which the plant cannot give at one edge
    task automatic run_forced_over();
        start_settled(MID_LOAD);
        after_edge(FORCED_SETTLE_CYCLES);
        wait_below(1'b0, "over alone");
        force_edge(1'b0, 1'b0, 1'b1, 1'b1);
        after_edge(FORCED_SETTLE_CYCLES);
        wait_below(1'b1, "over with under");
        force_edge(1'b1, 1'b1, 1'b1, 1'b0);
        after_edge(FORCED_SETTLE_CYCLES);
        wait_below(1'b1, "over at an upward crossing");
        force_edge(1'b0, 1'b0, 1'b1, 1'b1);
        after_edge(FORCED_SETTLE_CYCLES);
        wait_below(1'b0, "over at a downward crossing");
        force_edge(1'b1, 1'b0, 1'b1, 1'b0);
        after_edge(FORCED_SETTLE_CYCLES);
        wait_below(1'b1, "over with below");
        force_edge(1'b1, 1'b0, 1'b1, 1'b0);
        after_edge(FORCED_SETTLE_CYCLES);
    endtask

    // Random decisions
    // below, under, over and upper are drawn independently at every cycle, and test_en and
    // test_code now and then, all from a fixed seed.
    int seed = 11;

    function automatic bit draw(input int percent);
        return ($unsigned($random(seed)) % 1000) < percent * 10;
    endfunction

    task automatic run_random();
        nonphysical_edges = RANDOM_CYCLES + 3;
        force_decisions();
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            forced_below = draw(50);
            forced_under = draw(20);
            forced_over = draw(5);
            forced_upper = draw(30);
            if (draw(2)) test_en = ~test_en;
            if (draw(10)) test_code = $unsigned($random(seed)) % 256;
            after_edge();
        end
        release_decisions();
        test_en = 1'b0;
        after_edge(3);
    endtask

    initial begin
        reference_reset();
        run_startup();
        run_reset_in_step();
        run_reset_regulated();
        run_test_mode();
        run_test_exits();
        run_falling_ramp();
        run_release(LIGHT_LOAD, "release to 20 uA", 1'b0);
        run_release(MID_LOAD, "release to 1 mA", 1'b1);
        run_overload();
        run_forced_over();
        run_random();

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
