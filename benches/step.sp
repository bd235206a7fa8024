* lovdropreg load step from 20 uA to 2 mA

.include board.inc
.include loop.inc

.param treset=0.2u tstep=3u
iload vout 0 pwl(0 20u {tstep} 20u {tstep+100n} 2m)

* VOUT starts at its nominal value and the ladder taps at their operating point
.ic v(vout)={vtop*20/21} v(cout_top)={vtop*20/21}

.control
set num_threads=1
save v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* The run ends 9 us after the step, 1.5 times the slowest settling seen
* (slow_cold), and a run that has not settled by its last 2 us fails below.
tran 10n 12u
meas tran v_before avg v(vout) from=2u to=3u
meas tran v_low min v(vout) from=3u to=12u
meas tran v_final avg v(vout) from=10u to=12u
let undershoot_mv = (v_before - v_low) * 1000

* settling: last exit from the 5 mV band around the final value
let band = abs(v(vout) - v_final)
meas tran band_end max band from=10u to=12u
meas tran t_out when band=5m cross=last
let settling_us = (t_out - 3u) * 1e6

* A run that ends outside the band has not settled, so its figure is past any limit.
if band_end > 5m
  echo "step: VOUT still outside the 5 mV band at the end of the run"
  let settling_us = 1000
end
print undershoot_mv settling_us
wrdata step.txt v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
rusage totalcputime
.endc
