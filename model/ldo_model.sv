// Real-number model of the regulator: the controller RTL closing the loop around the plant, which
// holds the comparators, the switch array and the output capacitor. Parameters come from the
// corner's block runs (+params=FILE), or the plant's typical set when none is given.
`timescale 1ns / 1ps

module ldo_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] code,
    output logic       below,
    output logic       under,
    output logic       over,
    output logic       upper,
    output logic       sink,
    output real        vout
);

    /* verilator lint_off UNUSEDSIGNAL */
    logic test_cmp;
    /* verilator lint_on UNUSEDSIGNAL */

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

    ldo_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .below     (below),
        .under     (under),
        .over      (over),
        .upper     (upper),
        .test_en   (1'b0),
        .test_code (8'd0),
        .code      (code),
        .sink      (sink),
        .test_cmp  (test_cmp)
    );

    task automatic set_load(input real amps);
        plant.set_load(amps);
    endtask

    task automatic set_vout(input real volts);
        plant.set_vout(volts);
    endtask

endmodule
