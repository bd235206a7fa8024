* ldo_ctrl routed netlist as transistors at slow_cold, with a stimulus of a few dozen cycles

* slow_cold: ss devices, res and cap high, 0 C, 1.1 V
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
* the kit's models_fet.spice less the bins that no device here selects, written beside the deck
.include models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 reltol=1e-3 klu
.temp 0
.param vdd=1.1

.include cells.spice
.include ldo_ctrl.spice
.include stimulus.inc

vsup vdd 0 {vdd}
vss vss 0 0

* clock and inputs through kit cells
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xin_rst rst_n_src vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
xin_below below_src vss vss vdd vdd below sky130_fd_sc_hd__buf_1
xin_under under_src vss vss vdd vdd under sky130_fd_sc_hd__buf_1
xin_over over_src vss vss vdd vdd over sky130_fd_sc_hd__buf_1
xin_upper upper_src vss vss vdd vdd upper sky130_fd_sc_hd__buf_1
xin_test test_en_src vss vss vdd vdd test_en sky130_fd_sc_hd__buf_1
xin_code0 test_code0_src vss vss vdd vdd test_code0 sky130_fd_sc_hd__buf_1
xin_code1 test_code1_src vss vss vdd vdd test_code1 sky130_fd_sc_hd__buf_1
xin_code2 test_code2_src vss vss vdd vdd test_code2 sky130_fd_sc_hd__buf_1
xin_code3 test_code3_src vss vss vdd vdd test_code3 sky130_fd_sc_hd__buf_1
xin_code4 test_code4_src vss vss vdd vdd test_code4 sky130_fd_sc_hd__buf_1
xin_code5 test_code5_src vss vss vdd vdd test_code5 sky130_fd_sc_hd__buf_1
xin_code6 test_code6_src vss vss vdd vdd test_code6 sky130_fd_sc_hd__buf_1
xin_code7 test_code7_src vss vss vdd vdd test_code7 sky130_fd_sc_hd__buf_1

xdut clk rst_n below under over upper test_en test_code0 test_code1 test_code2 test_code3 test_code4
+ test_code5 test_code6 test_code7 code0 code1 code2 code3 code4 code5 code6 code7 sink test_cmp vdd vss ldo_ctrl

* loads as in the constraints
cload0 code0 vss 0.1p
cload1 code1 vss 0.1p
cload2 code2 vss 0.1p
cload3 code3 vss 0.1p
cload4 code4 vss 0.1p
cload5 code5 vss 0.1p
cload6 code6 vss 0.1p
cload7 code7 vss 0.1p
cload_sink sink vss 0.05p
cload_cmp test_cmp vss 0.02p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(sink) v(test_cmp)
tran 0.1n $&tstop 0 5n
rusage totiter traniter tranpoints trantime
wrdata routed.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(sink) v(test_cmp)
.endc

.end
