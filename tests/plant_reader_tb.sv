// Loads +params=FILE into ldo_plant and prints what it read
`timescale 1ns / 1ps

module plant_reader_tb;

    logic       clk = 1'b0;
    logic [7:0] code = 8'd0;
    logic       sink = 1'b0;
    wire        below;
    wire        under;
    wire        over;
    wire        upper;
    real        vout;

    ldo_plant plant (
        .clk   (clk),
        .code  (code),
        .sink  (sink),
        .below (below),
        .under (under),
        .over  (over),
        .upper (upper),
        .vout  (vout)
    );

    initial begin
        #1;
        $display("curve_count = %0d", plant.curve_count);
        $display("tap_upper = %.7g", plant.tap_upper);
        $display("offset_upper = %.6g", plant.offset_upper);
        $display("delay_upper = %.6g", plant.delay_upper);
        $display("i_code_255 = %.7g", plant.i_code[255]);
        $display("curve_sink_last = %.7g", plant.curve_sink[plant.curve_count - 1]);
        $display("parameters loaded");
        $finish;
    end

endmodule
