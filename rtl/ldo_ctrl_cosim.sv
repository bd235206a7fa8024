// ldo_ctrl with one input and one output vector for d_cosim.
//
// The d_cosim shim built by vlnggen hands the first signal of a bracketed list
// to the most significant bit of a vector, so din[13] is the first input and
// dout[8] the first output of the instance line.

module ldo_ctrl_cosim (
    input  logic [13:0] din,
    output logic [8:0]  dout
);

    ldo_ctrl core (
        .clk       (din[13]),
        .rst_n     (din[12]),
        .below     (din[11]),
        .under     (din[10]),
        .over      (din[9]),
        .test_en   (din[8]),
        .test_code (din[7:0]),
        .code      (dout[8:1]),
        .test_cmp  (dout[0])
    );

endmodule
