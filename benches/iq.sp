* lovdropreg quiescent current with the controller as transistors

.include board.inc
.include ../spice/ldo_top.spice

.param treset=0.2u
xtop vin vin_ctrl vss vout vtop clk rst_n test_en tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 test_cmp ldo_top
iload vout 0 20u

.include pins.inc

.ic v(vout)={vtop*120/126} v(cout_top)={vtop*120/126} v(xtop.xana.vref)={vtop*120/126}
+ v(xtop.xana.vref_l)={vtop*117/126} v(xtop.xana.vref_u)={vtop*121/126}

.control
set num_threads=1
save v(vout) i(vctrl_meas)
tran 10n 4u
meas tran i_ctrl avg i(vctrl_meas) from=2u to=4u
let iq_ua = i_ctrl * 1e6
print iq_ua
rusage totalcputime
.endc
