// Reset of the synthesised ldo_ctrl, counting outputs left unknown
`timescale 1ns / 1ps

// The netlist runs on the kit's timing cell models (no FUNCTIONAL define). The functional models
// add a unit delay that the cells do not have and drop the notifier input of the flop UDPs, so
// their x behaviour is a simplification of the timing models rather than the cells' own. Icarus
// evaluates no timing checks and turns the delayed nets of $setuphold and $recrem into copies of
// the inputs, so a flop sees its real D, CLK and RESET_B and nothing floats to z. The notifier rows
// of the kit's powered UDPs are commented out, so a violated check would not show x in either
// flavour, which is why rst_n is released away from a clock edge, as on the chip.

module ldo_ctrl_reset_tb;

    localparam int  PERIOD = 100;
    localparam int  RELEASE_TIME = 1000;
    localparam int  CYCLES_AFTER_RELEASE = 40;
    localparam int  COPIES = 16;
    localparam int  SAMPLE_START = 25;

    // Clock as in the loop benches, first rising edge at 50 ns
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Pins at power-up
    // Each copy starts its comparator latches at other levels, because a latch holds either level
    // before its first evaluation. From the first edge on they read VOUT at 0 V.
    // test_code is x, which stands for any value while test_en is low.
    logic       test_en = 1'b0;
    logic [7:0] test_code = 8'bx;
    logic       below [COPIES];
    logic       under [COPIES];
    logic       over [COPIES];
    logic       upper [COPIES];
    wire  [7:0] code [COPIES];
    wire        sink [COPIES];
    wire        test_cmp [COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        initial begin
            below[copy] = copy[0];
            under[copy] = copy[1];
            over[copy] = copy[2];
            upper[copy] = copy[3];
            @(posedge clk);
            #10;
            below[copy] = 1'b1;
            under[copy] = 1'b1;
            over[copy] = 1'b0;
            upper[copy] = 1'b0;
        end

        ldo_ctrl dut (
            .clk       (clk),
            .rst_n     (rst_n),
            .below     (below[copy]),
            .under     (under[copy]),
            .over      (over[copy]),
            .upper     (upper[copy]),
            .test_en   (test_en),
            .test_code (test_code),
            .code      (code[copy]),
            .sink      (sink[copy]),
            .test_cmp  (test_cmp[copy])
        );
    end

    // Sampling
    logic [9:0] unknown_seen = '0;
    int         nonzero_in_reset = 0;

    task automatic sample();
        logic [9:0] outputs;

        for (int copy = 0; copy < COPIES; copy++) begin
            outputs = {test_cmp[copy], sink[copy], code[copy]};
            for (int bit_index = 0; bit_index < 10; bit_index++) begin
                if ($isunknown(outputs[bit_index]) && !unknown_seen[bit_index]) begin
                    unknown_seen[bit_index] = 1'b1;
                    $display("unknown output bit %0d (8 is sink, 9 test_cmp) in copy %0d at %0d ns: code %b, sink %b, test_cmp %b",
                             bit_index, copy, $time, code[copy], sink[copy], test_cmp[copy]);
                end
            end
            if (!rst_n && {sink[copy], code[copy]} !== 9'd0 && !$isunknown({sink[copy], code[copy]})) begin
                nonzero_in_reset++;
                $display("code %0d and sink %b in reset in copy %0d at %0d ns", code[copy], sink[copy], copy, $time);
            end
        end
    endtask

    initial begin
        #SAMPLE_START;
        while ($time < RELEASE_TIME + CYCLES_AFTER_RELEASE * PERIOD) begin
            sample();
            #(PERIOD / 2);
        end
    end

    // Reset release and the end of the record
    initial begin
        #RELEASE_TIME;
        rst_n = 1'b1;
        #(CYCLES_AFTER_RELEASE * PERIOD + 1);
        if (nonzero_in_reset != 0) begin
            $display("reset test: the code was not cleared by reset");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("reset test finished");
        $finish;
    end

endmodule
