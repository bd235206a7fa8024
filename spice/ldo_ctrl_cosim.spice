* ldo_ctrl in d_cosim under Verilator, with kit cells at its boundary

.subckt ldo_ctrl_cosim clk rst_n below under over upper test_en
+ test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 test_code6 test_code7
+ code0 code1 code2 code3 code4 code5 code6 code7 sink test_cmp vdd vss

* Input cells
xin_clk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_1
xin_rst rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_1
xin_below below vss vss vdd vdd below_b sky130_fd_sc_hd__buf_1
xin_under under vss vss vdd vdd under_b sky130_fd_sc_hd__buf_1
xin_over over vss vss vdd vdd over_b sky130_fd_sc_hd__buf_1
xin_upper upper vss vss vdd vdd upper_b sky130_fd_sc_hd__buf_1
xin_test test_en vss vss vdd vdd test_en_b sky130_fd_sc_hd__buf_1
xin_tc0 test_code0 vss vss vdd vdd test_code0_b sky130_fd_sc_hd__buf_1
xin_tc1 test_code1 vss vss vdd vdd test_code1_b sky130_fd_sc_hd__buf_1
xin_tc2 test_code2 vss vss vdd vdd test_code2_b sky130_fd_sc_hd__buf_1
xin_tc3 test_code3 vss vss vdd vdd test_code3_b sky130_fd_sc_hd__buf_1
xin_tc4 test_code4 vss vss vdd vdd test_code4_b sky130_fd_sc_hd__buf_1
xin_tc5 test_code5 vss vss vdd vdd test_code5_b sky130_fd_sc_hd__buf_1
xin_tc6 test_code6 vss vss vdd vdd test_code6_b sky130_fd_sc_hd__buf_1
xin_tc7 test_code7 vss vss vdd vdd test_code7_b sky130_fd_sc_hd__buf_1

* Analog to digital
ain [clk_b rst_n_b below_b under_b over_b upper_b test_en_b
+ test_code7_b test_code6_b test_code5_b test_code4_b
+ test_code3_b test_code2_b test_code1_b test_code0_b]
+ [d_clk d_rst_n d_below d_under d_over d_upper d_test_en
+ d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Controller
* The shim keeps its output history in static storage, so a deck must hold
* exactly one instance of this subcircuit.
acore [d_clk d_rst_n d_below d_under d_over d_upper d_test_en
+ d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sink d_test_cmp] ctrl_core
.model ctrl_core d_cosim(simulation="$ROOT/build/cosim/ldo_ctrl_cosim.so" delay=300p)

* Digital to analog
aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_sink d_test_cmp]
+ [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d sink_d test_cmp_d] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Output cells
xout_c0 code0_d vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xout_c1 code1_d vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xout_c2 code2_d vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xout_c3 code3_d vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xout_c4 code4_d vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xout_c5 code5_d vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xout_c6 code6_d vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
xout_c7 code7_d vss vss vdd vdd code7 sky130_fd_sc_hd__buf_2
xout_sink sink_d vss vss vdd vdd sink sky130_fd_sc_hd__buf_2
xout_cmp test_cmp_d vss vss vdd vdd test_cmp sky130_fd_sc_hd__buf_2

.ends ldo_ctrl_cosim
