// ldo_ctrl RTL on the stimulus of the routed-netlist run, sampled as the transistor run is
`timescale 1ns / 1ps

module ldo_ctrl_routed_tb;

    localparam real PERIOD = 100.0;
    localparam real FIRST_EDGE = 50.0;
    localparam real CHIP_DELAY = 10.0;
    localparam real SAMPLE_AHEAD = 1.0;

    logic       clk = 1'b0;
    logic       rst_n, below, under, over, upper, test_en;
    logic [7:0] test_code;
    logic [7:0] code;
    logic       sink, test_cmp;

    ldo_ctrl dut (.*);

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Stimulus and the comparators' decision times
    localparam int MAX_CYCLES = 256;
    int file, cycles, count;
    int rst_rows [MAX_CYCLES], below_rows [MAX_CYCLES], under_rows [MAX_CYCLES];
    int over_rows [MAX_CYCLES], upper_rows [MAX_CYCLES], test_rows [MAX_CYCLES], code_rows [MAX_CYCLES];
    real below_delay, under_delay, over_delay, upper_delay;
    string path;

    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles)
            || cycles < 1 || cycles > MAX_CYCLES) begin
            $display("error: +stimulus=FILE and +cycles=N (1 to %0d) are needed", MAX_CYCLES);
            $fatal(1);
        end
        if (!$value$plusargs("below_delay=%f", below_delay) || !$value$plusargs("under_delay=%f", under_delay)
            || !$value$plusargs("over_delay=%f", over_delay) || !$value$plusargs("upper_delay=%f", upper_delay)) begin
            $display("error: +below_delay, +under_delay, +over_delay and +upper_delay (ns) are needed");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        for (int cycle = 0; cycle < cycles; cycle++) begin
            count = $fscanf(file, "%d %d %d %d %d %d %d\n", rst_rows[cycle], below_rows[cycle], under_rows[cycle],
                            over_rows[cycle], upper_rows[cycle], test_rows[cycle], code_rows[cycle]);
            if (count != 7) begin
                $display("error: row %0d of %s is not seven numbers", cycle, path);
                $fatal(1);
            end
        end
        $fclose(file);

        rst_n = rst_rows[0][0];
        {below, under, over, upper} = {below_rows[0][0], under_rows[0][0], over_rows[0][0], upper_rows[0][0]};
        test_en = test_rows[0][0];
        test_code = code_rows[0][7:0];
        for (int cycle = 0; cycle < cycles; cycle++) begin
            fork
                begin
                    #(FIRST_EDGE + PERIOD * cycle + below_delay - $realtime);
                    below = below_rows[cycle][0];
                end
                begin
                    #(FIRST_EDGE + PERIOD * cycle + under_delay - $realtime);
                    under = under_rows[cycle][0];
                end
                begin
                    #(FIRST_EDGE + PERIOD * cycle + over_delay - $realtime);
                    over = over_rows[cycle][0];
                end
                begin
                    #(FIRST_EDGE + PERIOD * cycle + upper_delay - $realtime);
                    upper = upper_rows[cycle][0];
                end
                begin
                    #(FIRST_EDGE + PERIOD * cycle + CHIP_DELAY - $realtime);
                    rst_n = rst_rows[cycle][0];
                    test_en = test_rows[cycle][0];
                    test_code = code_rows[cycle][7:0];
                end
                begin
                    #(FIRST_EDGE + PERIOD * (cycle + 1) - SAMPLE_AHEAD - $realtime);
                    $display("sample %0d code %0d sink %b test_cmp %b", cycle, code, sink, test_cmp);
                end
            join
        end
        $finish;
    end

endmodule
