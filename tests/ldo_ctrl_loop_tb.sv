// Closed-loop check of ldo_ctrl on a falling load, with a crude real-number plant
`timescale 1ns / 1ps

module ldo_ctrl_loop_tb;

    localparam int    PERIOD = 100;
    localparam real   LSB_A = 12e-6;
    localparam real   VOLTS_PER_AMP_CYCLE = 100e-9 / 100e-9;
    localparam real   VREF = 0.900;
    localparam real   VREF_L = 0.8775;
    localparam real   VREF_H = 0.945;
    localparam real   VREF_U = 0.9075;
    localparam real   SINK_A_PER_V = 1.6e-3 / 0.9;
    localparam real   LOAD_HIGH_A = 2e-3;
    localparam real   LOAD_LOW_A = 20e-6;
    localparam int    SETTLE_CYCLES = 500;
    localparam int    RAMP_CYCLES = 140;
    localparam int    RUN_CYCLES = 4000;
    localparam real   LIMIT_V = 15e-3;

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

    real vout = VREF;
    real load = LOAD_HIGH_A;
    real vout_at_edge;

    // Comparators latch after the edge, and the capacitor integrates the new code and the sink,
    // which draws about 1.6 mA at 0.9 V
    always @(posedge clk) begin
        vout_at_edge = vout;
        #10;
        below = vout_at_edge < VREF;
        under = vout_at_edge < VREF_L;
        over = vout_at_edge > VREF_H;
        upper = vout_at_edge > VREF_U;
        #10;
        vout = vout + (code * LSB_A - load - (sink ? SINK_A_PER_V * vout : 0.0)) * VOLTS_PER_AMP_CYCLE;
    end

    int  passed = 0;
    int  failed = 0;
    bit  returned = 1'b0;
    real peak_ramp = 0.0;
    real peak_after = 0.0;
    int  over_events = 0;
    int  return_cycle = 0;

    initial begin
        // Settle at 2 mA from a loaded code
        #(2 * PERIOD + 20);
        rst_n = 1'b1;
        test_en = 1'b1;
        test_code = 8'd166;
        repeat (4) @(posedge clk);
        #30;
        test_en = 1'b0;
        repeat (SETTLE_CYCLES) @(posedge clk);

        // Load ramp and the light-load run
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #5;
            if (cycle < RAMP_CYCLES)
                load = LOAD_HIGH_A - (LOAD_HIGH_A - LOAD_LOW_A) * (cycle + 1) / RAMP_CYCLES;
            else
                load = LOAD_LOW_A;
            #20;
            if (over) over_events++;
            if (vout - VREF > peak_ramp && !returned) peak_ramp = vout - VREF;
            if (cycle >= RAMP_CYCLES && !returned && vout <= VREF) begin
                returned = 1'b1;
                return_cycle = cycle;
            end
            if (returned && vout - VREF > peak_after) peak_after = vout - VREF;
        end

        $display("peak before return: %0.1f mV, over events: %0d", peak_ramp * 1e3, over_events);
        $display("return to VREF: %0.1f us after the ramp start", return_cycle * PERIOD * 1e-3);
        $display("peak after return: %0.1f mV (limit %0.1f mV)", peak_after * 1e3, LIMIT_V * 1e3);
        if (returned) $display("rise_after_return_mv = %0.3f", peak_after * 1e3);

        if (returned) passed++;
        else begin
            failed++;
            $display("FAIL: VOUT never returned to VREF");
        end
        if (peak_after <= LIMIT_V) passed++;
        else begin
            failed++;
            $display("FAIL: VOUT rose %0.1f mV above VREF after returning", peak_after * 1e3);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
