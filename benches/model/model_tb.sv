// Step and release, start-up, and long start-up record of the real-number model
// (+case=step, startup or record)
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real VTOP = 0.945;
    localparam real VREF = VTOP * 120.0 / 126.0;
    localparam real VREF_L = VTOP * 117.0 / 126.0;
    localparam real LIGHT_A = 20e-6;
    localparam real HEAVY_A = 2e-3;
    localparam real EDGE_NS = 100.0;

    // step: settled at 20 uA, 100 ns edge to 2 mA at 3 us, release back to 20 uA at 12 us, end at 18 us
    localparam real STEP_RESET_NS = 200.0;
    localparam real STEP_AT_NS = 3000.0;
    localparam real RELEASE_AT_NS = 12000.0;
    localparam real STEP_END_NS = 18000.0;
    localparam real SETTLING_BAND = 5e-3;

    // start-up from 0 V, reset released at 1 us, run until 0.5 us after VOUT first falls back below VREF
    localparam real STARTUP_RESET_NS = 1000.0;
    localparam real STARTUP_END_NS = 41000.0;
    localparam real STARTUP_AFTER_NS = 500.0;

    // the same start-up over a 1.5 ms record, which must end inside the band
    localparam real RECORD_END_NS = 1.5e6;
    localparam real RECORD_BAND = 15e-3;
    localparam real RECORD_HOLD_NS = 100e3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    wire  [7:0] code;
    wire        below;
    wire        under;
    wire        over;
    wire        upper;
    wire        sink;
    real        vout;

    ldo_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .below (below),
        .under (under),
        .over  (over),
        .upper (upper),
        .sink  (sink),
        .vout  (vout)
    );

    // clock rising at 50 ns in every cycle, as in the transistor benches
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    string which;

    // optional trace for plots: time, VOUT and code once a cycle, ahead of each rising edge
    string trace_name;
    int    trace = 0;

    initial
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace = $fopen(trace_name, "w");
            if (trace == 0) begin
                $display("model_tb: cannot write %s", trace_name);
                $fatal(1);
            end
        end

    always @(negedge clk)
        if (trace != 0) $fwrite(trace, "%.1f %.6f %0d\n", $realtime, vout, code);

    // load with 100 ns edges from LIGHT_A to HEAVY_A at STEP_AT_NS and back at RELEASE_AT_NS
    function automatic real step_load(input real now);
        if (now < STEP_AT_NS) return LIGHT_A;
        if (now < STEP_AT_NS + EDGE_NS) return LIGHT_A + (HEAVY_A - LIGHT_A) * (now - STEP_AT_NS) / EDGE_NS;
        if (now < RELEASE_AT_NS) return HEAVY_A;
        if (now < RELEASE_AT_NS + EDGE_NS) return HEAVY_A - (HEAVY_A - LIGHT_A) * (now - RELEASE_AT_NS) / EDGE_NS;
        return LIGHT_A;
    endfunction

    // VOUT once a nanosecond over the step run, for the windows taken afterwards
    localparam int STEP_POINTS = int'(STEP_END_NS);
    real trace_step [0:STEP_POINTS-1];

    function automatic real mean_between(input real from_ns, input real to_ns);
        real sum;
        int  count;
        sum = 0.0;
        count = 0;
        for (int k = int'(from_ns); k < int'(to_ns); k++) begin
            sum += trace_step[k];
            count++;
        end
        return sum / count;
    endfunction

    // last time in [from_ns, to_ns) at which VOUT lay outside final +- band, or from_ns if never
    function automatic real last_outside(input real from_ns, input real to_ns, input real final_v, input real band);
        real last;
        last = from_ns;
        for (int k = int'(from_ns); k < int'(to_ns); k++)
            if (trace_step[k] > final_v + band || trace_step[k] < final_v - band) last = k + 1;
        return last;
    endfunction

    task automatic run_step;
        real v_before;
        real v_heavy;
        real v_light;
        real v_low;
        real v_peak;
        real settling_ns;

        dut.set_vout(VREF);
        dut.set_load(LIGHT_A);
        #(STEP_RESET_NS) rst_n = 1'b1;
        while ($realtime < STEP_END_NS) begin
            dut.set_load(step_load($realtime));
            trace_step[int'($realtime)] = vout;
            #1;
        end

        // step: mean before it, lowest after it, settled 2 mA value at the end of its window
        v_before = mean_between(2000.0, STEP_AT_NS);
        v_heavy = mean_between(RELEASE_AT_NS - 2000.0, RELEASE_AT_NS);
        v_low = trace_step[int'(STEP_AT_NS)];
        for (int k = int'(STEP_AT_NS); k < int'(RELEASE_AT_NS); k++)
            if (trace_step[k] < v_low) v_low = trace_step[k];
        settling_ns = last_outside(STEP_AT_NS, RELEASE_AT_NS, v_heavy, SETTLING_BAND) - STEP_AT_NS;

        // a window that leaves the band has not settled, and reads 1000 us as in benches/step.sp
        if (last_outside(RELEASE_AT_NS - 2000.0, RELEASE_AT_NS, v_heavy, SETTLING_BAND) > RELEASE_AT_NS - 2000.0)
            settling_ns = 1e6;

        // release: highest VOUT above the 2 mA value, and settling back to the value settled at
        // 20 uA before the step, which is the state that the release returns to
        v_light = v_before;
        v_peak = trace_step[int'(RELEASE_AT_NS)];
        for (int k = int'(RELEASE_AT_NS); k < STEP_POINTS; k++)
            if (trace_step[k] > v_peak) v_peak = trace_step[k];
        if (last_outside(STEP_END_NS - 2000.0, STEP_END_NS, v_light, SETTLING_BAND) > STEP_END_NS - 2000.0) begin
            $display("model_tb: VOUT outside the 5 mV band at the end of the release");
            $fatal(1);
        end

        $display("undershoot_mv = %.3f", (v_before - v_low) * 1e3);
        $display("settling_us = %.3f", settling_ns * 1e-3);
        $display("release_overshoot_mv = %.3f", (v_peak - v_heavy) * 1e3);
        $display("release_settling_us = %.3f",
                 (last_outside(RELEASE_AT_NS, STEP_END_NS, v_light, SETTLING_BAND) - RELEASE_AT_NS) * 1e-3);
    endtask

    task automatic run_startup;
        real v_last;
        real v_peak;
        real t_reach;
        real t_back;

        dut.set_vout(0.0);
        dut.set_load(LIGHT_A);
        #(STARTUP_RESET_NS) rst_n = 1'b1;

        v_last = vout;
        v_peak = vout;
        t_reach = -1.0;
        t_back = -1.0;
        while ($realtime < STARTUP_END_NS && (t_back < 0.0 || $realtime < t_back + STARTUP_AFTER_NS)) begin
            #1;
            if (t_reach < 0.0 && v_last < VREF_L && vout >= VREF_L) t_reach = $realtime;
            if (t_back < 0.0 && v_peak > VREF && vout < VREF) t_back = $realtime;
            if (vout > v_peak) v_peak = vout;
            v_last = vout;
        end
        if (t_reach < 0.0) begin
            $display("model_tb: VOUT never reached %.4f V in the start-up run", VREF_L);
            $fatal(1);
        end
        $display("startup_us = %.3f", (t_reach - STARTUP_RESET_NS) * 1e-3);
        $display("overshoot_mv = %.3f", (v_peak - VREF) * 1e3);
    endtask

    // Start-up record: band_us is the time from reset release until VOUT enters VREF +- 15 mV for
    // good, and record_peak_mv the largest distance from VREF once VOUT has first come back below VREF
    // after its start-up peak.
    task automatic run_record;
        real t_entry;
        real peak;
        bit  in_band;
        bit  above;
        bit  returned;

        dut.set_vout(0.0);
        dut.set_load(LIGHT_A);
        #(STARTUP_RESET_NS) rst_n = 1'b1;

        in_band = 1'b0;
        above = 1'b0;
        returned = 1'b0;
        t_entry = 0.0;
        peak = 0.0;
        while ($realtime < RECORD_END_NS) begin
            #10;
            if (vout > VREF + RECORD_BAND || vout < VREF - RECORD_BAND) begin
                in_band = 1'b0;
            end else if (!in_band) begin
                in_band = 1'b1;
                t_entry = $realtime;
            end
            if (vout > VREF) above = 1'b1;
            else if (above) returned = 1'b1;
            if (returned && vout - VREF > peak) peak = vout - VREF;
            if (returned && VREF - vout > peak) peak = VREF - vout;
        end
        if (!in_band || RECORD_END_NS - t_entry < RECORD_HOLD_NS) begin
            $display("model_tb: VOUT not inside the band for the last %.1f us of the record",
                     RECORD_HOLD_NS * 1e-3);
            $fatal(1);
        end
        $display("band_us = %.3f", (t_entry - STARTUP_RESET_NS) * 1e-3);
        $display("record_peak_mv = %.3f", peak * 1e3);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", which)) begin
            $display("model_tb: give +case=step, startup or record");
            $fatal(1);
        end
        if (which == "step") run_step();
        else if (which == "startup") run_startup();
        else if (which == "record") run_record();
        else begin
            $display("model_tb: unknown case %s", which);
            $fatal(1);
        end
        $finish;
    end

endmodule
