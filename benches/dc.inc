* lovdropreg DC error at 1 mA: load, start and measurement, after the circuit

.param treset=0.1u iload=1m

* closed-loop run length, longer only for runs that check the window below
.param tdc=4u
.csparam tdc={tdc}
* The load ramps in at the sixth clock edge (0.55 us), where the reset and
* test-mode synchronisers pass the preloaded code on, so that VOUT does not sag
* 5.5 mV before the loop starts.
.param tload=0.5u
iload vout 0 pwl(0 0 {tload} 0 {tload+100n} {iload})

* The taps start at the operating point of the ladder itself, and VOUT at the
* vref that the first run reads. Taps forced to their nominal values would hide
* a ladder fault for several microseconds while the loop slews the rail.
.param vstart={vtop*20/21}
.ic v(vout)={vstart} v(cout_top)={vstart}

.control
set num_threads=1

* Only the 0.900 V setting without body bias is built, so any other is refused
* and prints no figure.
if abs(vsel) + abs(fbb) > 0
  echo "dc: vsel and fbb other than 0 are not built"
  rusage totalcputime
  quit
end
save v(vout) v(xana.vref)

* The loop needs about 2N cycles to find a code N from zero, so the code is
* first estimated open loop and then preloaded through the test mode.

* code 128 held open loop, its current from the slope of VOUT
alterparam testing=1
alterparam preload=128
alterparam tpreload=1u
reset
tran 10n 0.9u
meas tran v_early find v(vout) at=0.6u
meas tran v_late find v(vout) at=0.9u
let i_half = 1m + 100n * (v_late - v_early) / 0.3u
let code_load = floor(128 * 1m / i_half + 0.5)
if code_load > 255
  let code_load = 255
end
if code_load < 1
  let code_load = 1
end
print i_half code_load
meas tran vref_start avg v(xana.vref) from=0.7u to=0.9u
alterparam vstart = $&vref_start

* closed loop from the estimated code
alterparam preload = $&code_load
alterparam tpreload=0.5u
reset
tran 10n $&tdc
meas tran v_settled avg v(vout) from=2u to=4u
let error_mv = abs(v_settled - 0.9) * 1000
print error_mv

* whole settled run, printed only when the run is longer than the window
if tdc > 4.001u
  meas tran v_long avg v(vout) from=2u to=$&tdc
  let error_long_mv = abs(v_long - 0.9) * 1000
  let window_shift_mv = (v_settled - v_long) * 1000
  print error_long_mv window_shift_mv
end
rusage totalcputime
.endc
