* lovdropreg start-up from 0 V at 20 uA

.include board.inc
.include loop.inc

.param treset=1u
iload vout 0 20u

* vout starts discharged, the ladder taps at their DC values
.ic v(vout)=0 v(cout_top)=0 v(xana.vref)={vtop*120/126} v(xana.vref_l)={vtop*117/126}
+ v(xana.vref_u)={vtop*121/126}

.control
set num_threads=1
save v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* The run stops 0.5 us after VOUT first comes back below 0.900 V, which is past the
* first peak, or at 41 us.
stop when v(vout) > 0.9
tran 10n 41u
if time[length(time) - 1] < 40.9u
  delete all
  stop when v(vout) < 0.9
  resume
end
if time[length(time) - 1] < 40.9u
  delete all
  let t_back = time[length(time) - 1] + 0.5u
  stop when time > $&t_back
  resume
end

meas tran t_reach when v(vout)=0.8775 rise=1
let startup_us = (t_reach - 1u) * 1e6
meas tran v_peak max v(vout)
let overshoot_mv = (v_peak - 0.9) * 1000
print startup_us overshoot_mv
wrdata startup.txt v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
rusage totalcputime
.endc
