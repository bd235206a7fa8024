// ldo_ctrl with one input and one output vector for d_cosim.
//
// The d_cosim shim built by vlnggen hands the first signal of a bracketed list
// to the most significant bit of a vector, so din[14] is the first input and
// dout[9] the first output of the instance line.

module ldo_ctrl_cosim (
    input  logic [14:0] din,
    output logic [9:0]  dout
);

    ldo_ctrl core (
        .clk       (din[14]),
        .rst_n     (din[13]),
        .below     (din[12]),
        .under     (din[11]),
        .over      (din[10]),
        .upper     (din[9]),
        .test_en   (din[8]),
        .test_code (din[7:0]),
        .code      (dout[9:2]),
        .sink      (dout[1]),
        .test_cmp  (dout[0])
    );

endmodule
