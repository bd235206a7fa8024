* regulator with the routed controller as transistors, from the flow bench's run

.include ../spice/ldo_analog.spice
.include ../build/flow/routed/ldo_ctrl.spice

xana vin vin_ctrl vss vout vtop clk code0 code1 code2 code3 code4 code5 code6 code7 sink below under over upper ldo_analog
xctrl clk rst_n below under over upper test_en tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7
+ code0 code1 code2 code3 code4 code5 code6 code7 sink test_cmp vin_ctrl vss ldo_ctrl

.include pins.inc
