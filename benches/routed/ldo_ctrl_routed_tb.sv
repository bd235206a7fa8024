// ldo_ctrl RTL on the stimulus of the routed-netlist run, sampled as the transistor run is
`timescale 1ns / 1ps

module ldo_ctrl_routed_tb;

    localparam real PERIOD = 100.0;
    localparam real FIRST_EDGE = 50.0;
    localparam real COMPARATOR_DELAY = 7.93;
    localparam real CHIP_DELAY = 10.0;
    localparam real SAMPLE_AHEAD = 1.0;

    logic       clk = 1'b0;
    logic       rst_n, below, under, over, test_en;
    logic [7:0] test_code;
    logic [7:0] code;
    logic       test_cmp;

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

    // Stimulus
    localparam int MAX_CYCLES = 256;
    int file, cycles, count;
    int rst_rows [MAX_CYCLES], below_rows [MAX_CYCLES], under_rows [MAX_CYCLES];
    int over_rows [MAX_CYCLES], test_rows [MAX_CYCLES], code_rows [MAX_CYCLES];
    string path;

    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles)
            || cycles < 1 || cycles > MAX_CYCLES) begin
            $display("error: +stimulus=FILE and +cycles=N (1 to %0d) are needed", MAX_CYCLES);
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        for (int cycle = 0; cycle < cycles; cycle++) begin
            count = $fscanf(file, "%d %d %d %d %d %d\n", rst_rows[cycle], below_rows[cycle],
                            under_rows[cycle], over_rows[cycle], test_rows[cycle], code_rows[cycle]);
            if (count != 6) begin
                $display("error: row %0d of %s is not six numbers", cycle, path);
                $fatal(1);
            end
        end
        $fclose(file);

        rst_n = rst_rows[0][0];
        {below, under, over} = {below_rows[0][0], under_rows[0][0], over_rows[0][0]};
        test_en = test_rows[0][0];
        test_code = code_rows[0][7:0];
        for (int cycle = 0; cycle < cycles; cycle++) begin
            fork
                begin
                    #(FIRST_EDGE + PERIOD * cycle + COMPARATOR_DELAY - $realtime);
                    {below, under, over} = {below_rows[cycle][0], under_rows[cycle][0], over_rows[cycle][0]};
                end
                begin
                    #(FIRST_EDGE + PERIOD * cycle + CHIP_DELAY - $realtime);
                    rst_n = rst_rows[cycle][0];
                    test_en = test_rows[cycle][0];
                    test_code = code_rows[cycle][7:0];
                end
                begin
                    #(FIRST_EDGE + PERIOD * (cycle + 1) - SAMPLE_AHEAD - $realtime);
                    $display("sample %0d code %0d test_cmp %b", cycle, code, test_cmp);
                end
            join
        end
        $finish;
    end

endmodule
