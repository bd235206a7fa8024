module top (a,
    clk,
    q);
 input a;
 input clk;
 output [1:0] q;

 wire _1_;
 wire \r[0] ;

 // a register and a gate, one of them with an escaped name
 sky130_fd_sc_hd__nand2_1 _5_ (.A(a),
    .B(q[1]),
    .Y(_1_));
 sky130_fd_sc_hd__dfrtp_1 \r[0]$_DFF_  (.CLK(clk),
    .D(_1_),
    .Q(\r[0] ),
    .RESET_B(net9));
 sky130_fd_sc_hd__conb_1 tie (.HI(net9));
 sky130_fd_sc_hd__buf_2 out0 (.A(\r[0] ),
    .X(q[0]));
 sky130_fd_sc_hd__buf_2 out1 (.A(q[0]),
    .X(q[1]));
endmodule
