// Step, start-up and recovery runs of the real-number model (+case=step, startup or recovery)
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real VTOP = 0.945;
    localparam real VREF = VTOP * 20.0 / 21.0;
    localparam real VREF_L = VTOP * 13.0 / 14.0;
    localparam real LIGHT_A = 20e-6;
    localparam real HEAVY_A = 2e-3;

    // step: settled at 20 uA, 100 ns edge to 2 mA at 3 us
    localparam real STEP_RESET_NS = 200.0;
    localparam real STEP_AT_NS = 3000.0;
    localparam real STEP_EDGE_NS = 100.0;
    localparam real STEP_END_NS = 12000.0;

    // start-up from 0 V, reset released at 1 us
    localparam real STARTUP_RESET_NS = 1000.0;
    localparam real STARTUP_END_NS = 41000.0;

    // recovery after the first over-voltage event, 1.5 ms record
    localparam real RECOVERY_END_NS = 1.5e6;
    localparam real RECOVERY_BAND = 15e-3;
    localparam real RECOVERY_HOLD_NS = 100e3;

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

    task automatic run_step;
        real sum;
        int  count;
        real v_before;
        real v_low;
        real amps;

        dut.set_vout(VREF);
        dut.set_load(LIGHT_A);
        #(STEP_RESET_NS) rst_n = 1'b1;

        // mean before the step, then the minimum after it
        #(2000.0 - STEP_RESET_NS);
        sum = 0.0;
        count = 0;
        while ($realtime < STEP_AT_NS) begin
            sum += vout;
            count++;
            #1;
        end
        v_before = sum / count;

        v_low = vout;
        while ($realtime < STEP_END_NS) begin
            if ($realtime < STEP_AT_NS + STEP_EDGE_NS)
                amps = LIGHT_A + (HEAVY_A - LIGHT_A) * ($realtime - STEP_AT_NS) / STEP_EDGE_NS;
            else
                amps = HEAVY_A;
            dut.set_load(amps);
            if (vout < v_low) v_low = vout;
            #1;
        end
        $display("undershoot_mv = %.3f", (v_before - v_low) * 1e3);
    endtask

    task automatic run_startup;
        real v_last;

        dut.set_vout(0.0);
        dut.set_load(LIGHT_A);
        #(STARTUP_RESET_NS) rst_n = 1'b1;

        v_last = vout;
        while ($realtime < STARTUP_END_NS) begin
            #1;
            if (v_last < VREF_L && vout >= VREF_L) begin
                $display("startup_us = %.3f", ($realtime - STARTUP_RESET_NS) * 1e-3);
                return;
            end
            v_last = vout;
        end
        $display("model_tb: VOUT never reached %.4f V in the start-up run", VREF_L);
        $fatal(1);
    endtask

    task automatic run_recovery;
        real t_over;
        real t_outside;
        bit  seen_over;

        dut.set_vout(0.0);
        dut.set_load(LIGHT_A);
        #(STARTUP_RESET_NS) rst_n = 1'b1;

        seen_over = 1'b0;
        t_over = 0.0;
        t_outside = 0.0;
        while ($realtime < RECOVERY_END_NS) begin
            #10;
            if (!seen_over && over) begin
                seen_over = 1'b1;
                t_over = $realtime;
            end
            if (seen_over && (vout > VREF + RECOVERY_BAND || vout < VREF - RECOVERY_BAND))
                t_outside = $realtime;
        end
        if (!seen_over) begin
            $display("model_tb: no over-voltage event in the recovery run");
            $fatal(1);
        end
        if (RECOVERY_END_NS - t_outside < RECOVERY_HOLD_NS) begin
            $display("model_tb: VOUT left the band %.1f us before the end of the record",
                     (RECOVERY_END_NS - t_outside) * 1e-3);
            $fatal(1);
        end
        $display("recovery_us = %.3f", (t_outside - t_over) * 1e-3);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", which)) begin
            $display("model_tb: give +case=step, startup or recovery");
            $fatal(1);
        end
        if (which == "step") run_step();
        else if (which == "startup") run_startup();
        else if (which == "recovery") run_recovery();
        else begin
            $display("model_tb: unknown case %s", which);
            $fatal(1);
        end
        $finish;
    end

endmodule
