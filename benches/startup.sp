* lovdropreg start-up from 0 V at 20 uA

.include board.inc
.include loop.inc

.param treset=1u
iload vout 0 20u

* vout starts discharged, the ladder taps at their DC values
.ic v(vout)=0 v(cout_top)=0 v(xana.vref)={vtop*20/21} v(xana.vref_l)={vtop*13/14}

.control
set num_threads=1
save v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
stop when v(vout) > 0.885
tran 10n 41u
meas tran t_reach when v(vout)=0.8775 rise=1
let startup_us = (t_reach - 1u) * 1e6
print startup_us
wrdata startup.txt v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
rusage totalcputime
.endc
