* lovdropreg partial load release from 2 mA to 1 mA, outside CI

.include board.inc
.include loop.inc

.param treset=0.1u iload=2m

* 2 mA from the sixth clock edge, when the preloaded code arrives, then 1 mA from trelease
.param tload=0.5u trelease=4u
iload vout 0 pwl(0 0 {tload} 0 {tload+100n} {iload} {trelease} {iload} {trelease+100n} 1m)

* logic threshold of the code bits
.csparam vhalf={vdd/2}

.param vstart={vtop*120/126}
.ic v(vout)={vstart} v(cout_top)={vstart}

.control
set num_threads=1
save v(vout) v(xana.vref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* code 128 held open loop at 2 mA, the code for 2 mA from the slope of VOUT
alterparam testing=1
alterparam preload=128
alterparam tpreload=1u
reset
tran 10n 0.9u
meas tran v_early find v(vout) at=0.6u
meas tran v_late find v(vout) at=0.9u
let i_half = 2m + 100n * (v_late - v_early) / 0.3u
let code_heavy = floor(128 * 2m / i_half + 0.5)
if code_heavy > 255
  let code_heavy = 255
end
print code_heavy
meas tran vref_start avg v(xana.vref) from=0.7u to=0.9u
alterparam vstart = $&vref_start

* settled at 2 mA, then the release
alterparam preload = $&code_heavy
alterparam tpreload=0.5u
reset
tran 10n 10u
let code = (v(code0) gt vhalf) + 2 * (v(code1) gt vhalf) + 4 * (v(code2) gt vhalf) + 8 * (v(code3) gt vhalf)
+ + 16 * (v(code4) gt vhalf) + 32 * (v(code5) gt vhalf) + 64 * (v(code6) gt vhalf) + 128 * (v(code7) gt vhalf)
meas tran v_heavy avg v(vout) from=2.5u to=4u
meas tran code_before avg code from=2.5u to=4u
meas tran v_peak max v(vout) from=4u to=10u
meas tran v_dip min v(vout) from=4u to=10u
meas tran code_low min code from=4u to=10u
meas tran v_light avg v(vout) from=8u to=10u
meas tran code_after avg code from=8u to=10u
let peak_mv = (v_peak - v_heavy) * 1000
let dip_mv = (v_heavy - v_dip) * 1000
print code_before code_low code_after peak_mv dip_mv
wrdata release_partial.txt v(vout) code
rusage totalcputime
.endc
