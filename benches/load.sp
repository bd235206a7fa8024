* lovdropreg regulation, ripple and efficiency at 20 uA, 1 mA and 2 mA

.include board.inc
.include loop.inc

.param treset=0.1u iload=1m

* load held at 0 until tload in the 1 mA run, constant in the others
.param held=1 tload=100u
iload vout 0 pwl(0 {iload*held} {tload} {iload*held} {tload+100n} {iload})

* The taps start at the operating point of the ladder itself, and VOUT at the
* vref that the first run reads. Taps forced to their nominal values would hide
* a ladder fault for several microseconds while the loop slews the rail.
.param vstart={vtop*20/21}
.ic v(vout)={vstart} v(cout_top)={vstart}

.control
set num_threads=1
save v(vout) i(vbat) v(xana.vref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* The loop needs about 2N cycles to find a code N from zero, so the codes for
* 1 mA and 2 mA are first estimated open loop and then preloaded through the
* test mode. Figures are kept in variables because each run starts a new plot.

* code 128 held open loop at 1 mA, its current from the slope of VOUT
alterparam testing=1
alterparam preload=128
alterparam tpreload=1u
reset
tran 10n 0.9u
meas tran v_early find v(vout) at=0.6u
meas tran v_late find v(vout) at=0.9u
let i_half = 1m + 100n * (v_late - v_early) / 0.3u
let code_mid = floor(128 * 1m / i_half + 0.5)
let code_heavy = floor(128 * 2m / i_half + 0.5)
if code_mid > 255
  let code_mid = 255
end
if code_heavy > 255
  let code_heavy = 255
end
print i_half code_mid code_heavy
meas tran vref_start avg v(xana.vref) from=0.7u to=0.9u
alterparam vstart = $&vref_start
set code_mid = "$&code_mid"
set code_heavy = "$&code_heavy"

* 20 uA from code 0
alterparam iload=20u
alterparam testing=0
reset
tran 10n 3u
meas tran v_light avg v(vout) from=1.5u to=3u
let error_light = abs(v_light - 0.9)
set error_light = "$&error_light"

* 1 mA from its estimated code. The code is 0 until the reset and test-mode
* synchronisers pass the preload on at the sixth clock edge (0.55 us), and a load
* already at 1 mA would pull VOUT 5.5 mV down before the loop starts. The loop
* took about 9 us to settle from such a dip, so the load ramps up at that edge.
alterparam iload=1m
alterparam testing=1
alterparam preload = $code_mid
alterparam tpreload=0.5u
alterparam held=0
alterparam tload=0.5u
reset
tran 10n 12u
meas tran v_mid avg v(vout) from=2u to=5u
meas tran ripple pp v(vout) from=2u to=12u
wrdata load_mid.txt v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xana.vref)
let error_mid = abs(v_mid - 0.9)
set error_mid = "$&error_mid"
let ripple_mv = ripple * 1000
set ripple_mv = "$&ripple_mv"

* 2 mA from its estimated code, the load ramped in at the sixth edge as at 1 mA.
* Held from the start it pulled VOUT 11 mV down and the window read the recovery.
alterparam iload=2m
alterparam preload = $code_heavy
reset
tran 10n 4u
meas tran v_heavy avg v(vout) from=2u to=4u
let error_heavy = abs(v_heavy - 0.9)

* vbat sources the current, so its branch current is negative. The charge that
* goes into the output capacitor over the window is not drawn by the load.
meas tran i_heavy avg i(vbat) from=2u to=4u
meas tran v_heavy_start find v(vout) at=2u
meas tran v_heavy_stop find v(vout) at=4u
let i_cap = 100n * (v_heavy_stop - v_heavy_start) / 2u
let efficiency_pct = 100 * 2m / (-i_heavy - i_cap)

* worst of the three
let error_max = error_heavy
if $error_mid > error_max
  let error_max = $error_mid
end
if $error_light > error_max
  let error_max = $error_light
end
let error_max_mv = error_max * 1000
let ripple_mv = $ripple_mv
print error_max_mv ripple_mv efficiency_pct
rusage totalcputime
.endc
