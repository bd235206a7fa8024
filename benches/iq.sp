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
* The window starts 1.5 us in: against 2 us to 4 us of a 4 us run at tt it read
* 13.11 uA instead of 12.88 uA, high by 1.7%, for a quarter less of the run.
tran 10n 3u
meas tran i_ctrl avg i(vctrl_meas) from=1.5u to=3u
let iq_ua = i_ctrl * 1e6
print iq_ua
rusage totalcputime
.endc
