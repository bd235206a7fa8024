* lovdropreg DC error at 1 mA

.include board.inc
.include loop.inc

.param treset=0.1u iload=1m
iload vout 0 {iload}

.ic v(vout)={vtop*20/21} v(cout_top)={vtop*20/21} v(xana.vref)={vtop*20/21} v(xana.vref_l)={vtop*13/14}

.control
save v(vout)

* The loop needs about 2N cycles to find a code N from zero, so the code is
* first estimated open loop and then preloaded through the test mode.

* code 128 held open loop, its current from the slope of VOUT
alterparam testing=1
alterparam preload=128
alterparam tpreload=1u
reset
tran 10n 0.8u
meas tran v_early find v(vout) at=0.4u
meas tran v_late find v(vout) at=0.8u
let i_half = 1m + 100n * (v_late - v_early) / 0.4u
let code_load = floor(128 * 1m / i_half + 0.5)
if code_load > 255
  let code_load = 255
end
if code_load < 1
  let code_load = 1
end
print i_half code_load

* closed loop from the estimated code
alterparam preload = $&code_load
alterparam tpreload=0.5u
reset
tran 10n 5u
meas tran v_settled avg v(vout) from=2u to=5u
let error_mv = abs(v_settled - 0.9) * 1000
print error_mv
rusage totalcputime
.endc
