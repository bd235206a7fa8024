* lovdropreg load step from 20 uA to 2 mA and release back to 20 uA

.include board.inc
.include loop.inc

.param treset=0.2u tstep=3u trelease=12u

* run length, longer only for runs that follow a slow release to its end
.param tend=18u
.csparam tend={tend}
iload vout 0 pwl(0 20u {tstep} 20u {tstep+100n} 2m {trelease} 2m {trelease+100n} 20u)

* VOUT starts at its nominal value and the ladder taps at their operating point
.ic v(vout)={vtop*20/21} v(cout_top)={vtop*20/21}

.control
set num_threads=1
save v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
* The step's settling window ends 9 us after the step, 1.5 times the slowest
* settling seen (slow_cold), and the release runs 6 us after it.
tran 10n $&tend
let t_last = tend - 2u
let t_half = tend - 1u

* step
meas tran v_before avg v(vout) from=2u to=3u
meas tran v_low min v(vout) from=3u to=12u
meas tran v_final avg v(vout) from=10u to=12u
let undershoot_mv = (v_before - v_low) * 1000

* peak to peak of the settled 2 mA rail, where an upper comparator that fires in
* steady state would show
meas tran heavy_pp pp v(vout) from=10u to=12u
let heavy_ripple_mv = heavy_pp * 1000

* settling: last exit from the 5 mV band around the final value, before the release
let band = abs(v(vout) - v_final)
meas tran band_end max band from=10u to=12u
meas tran t_out when band=5m cross=last from=3u to=12u
let settling_us = (t_out - 3u) * 1e6

* A run that ends outside the band has not settled, so its figure is past any limit.
if band_end > 5m
  echo "step: VOUT still outside the 5 mV band at the release"
  let settling_us = 1000
end

* release: peak above the settled 2 mA value, and settling back to the 20 uA value
* The release returns the loop to the state it held before the step, so its final
* value is VOUT settled at 20 uA before the step. A window at the end of the run
* would read a rail that still coasts down through the 20 uA load as settled.
meas tran v_peak max v(vout) from=12u to=$&tend
let release_overshoot_mv = (v_peak - v_final) * 1000
let release_band = abs(v(vout) - v_before)
meas tran release_band_end max release_band from=$&t_last to=$&tend
meas tran t_release_out when release_band=5m cross=last from=12u to=$&tend
let release_settling_us = (t_release_out - 12u) * 1e6

* The run must end inside the band, with its last 2 us drifting by less than 1 mV.
meas tran v_rest_early avg v(vout) from=$&t_last to=$&t_half
meas tran v_rest_late avg v(vout) from=$&t_half to=$&tend
let release_drift_mv = abs(v_rest_late - v_rest_early) * 1000
if release_band_end > 5m
  echo "step: VOUT still outside the 5 mV band at the end of the run"
  let release_settling_us = 1000
end
if release_drift_mv > 1
  echo "step: VOUT still drifting at the end of the release window"
  let release_settling_us = 1000
end
print undershoot_mv settling_us heavy_ripple_mv release_overshoot_mv release_settling_us release_drift_mv
wrdata step.txt v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
rusage totalcputime
.endc
