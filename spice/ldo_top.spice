* lovdropreg top: analog core and the synthesised controller

.include ldo_analog.spice
.include ../build/synth/ldo_ctrl.spice

.subckt ldo_top vin vin_ctrl vss vout vtop clk rst_n test_en test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 test_code6 test_code7 test_cmp
xana vin vin_ctrl vss vout vtop clk code0 code1 code2 code3 code4 code5 code6 code7 sink below under over upper ldo_analog
xctrl clk rst_n below under over upper test_en test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 test_code6 test_code7
+ code0 code1 code2 code3 code4 code5 code6 code7 sink test_cmp vin_ctrl vss ldo_ctrl
.ends ldo_top
