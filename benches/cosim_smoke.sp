ldo_ctrl cosimulation smoke test
.option num_threads=1

.include "$ROOT/spice/ldo_ctrl_cosim.spice"

* Supply and clock
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* Stimulus
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
vbelow below 0 pwl(0 {vdd} 6.1u {vdd} 6.101u 0 6.4u 0 6.401u {vdd} 8.5u {vdd} 8.501u 0 9.3u 0 9.301u {vdd})
vunder under 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vover over 0 pwl(0 0 5.1u 0 5.101u {vdd} 5.2u {vdd} 5.201u 0)
vupper upper 0 pwl(0 0 8.7u 0 8.701u {vdd} 9.1u {vdd} 9.101u 0)
vtest test_en 0 pwl(0 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
vtc0 test_code0 0 {vdd}
vtc1 test_code1 0 0
vtc2 test_code2 0 {vdd}
vtc3 test_code3 0 0
vtc4 test_code4 0 0
vtc5 test_code5 0 {vdd}
vtc6 test_code6 0 0
vtc7 test_code7 0 {vdd}

* Controller with gate-driver loads
xctrl clk rst_n below under over upper test_en
+ test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 test_code6 test_code7
+ code0 code1 code2 code3 code4 code5 code6 code7 sink test_cmp vdd 0 ldo_ctrl_cosim
cl0 code0 0 100f
cl1 code1 0 100f
cl2 code2 0 100f
cl3 code3 0 100f
cl4 code4 0 100f
cl5 code5 0 100f
cl6 code6 0 100f
cl7 code7 0 100f
cls sink 0 100f
clc test_cmp 0 100f

* Code as a number
bcode code 0 v = u(v(code0)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+ + 8*u(v(code3)-{vdd/2}) + 16*u(v(code4)-{vdd/2}) + 32*u(v(code5)-{vdd/2})
+ + 64*u(v(code6)-{vdd/2}) + 128*u(v(code7)-{vdd/2})

bcmp cmp 0 v = u(v(test_cmp)-{vdd/2})
bsink sink_on 0 v = u(v(sink)-{vdd/2})

.tran 1n 9.5u
.save v(code) v(cmp) v(sink_on)

* Expected, in order: 24, 255, 63, 0, 1, 9, 0, 4, 2, 3, 10, 165, 1, 169, 0, 84, 1, 82, 41, 1, 40, 0
.meas tran code_after_three_under find v(code) at=1.5u
.meas tran code_after_under find v(code) at=4.9u
.meas tran code_after_quarter find v(code) at=5.1u
.meas tran code_after_over find v(code) at=5.2u
.meas tran sink_after_over find v(sink_on) at=5.2u
.meas tran code_after_nine_below find v(code) at=6.1u
.meas tran sink_after_below find v(sink_on) at=6.1u
.meas tran code_after_down_crossing find v(code) at=6.2u
.meas tran code_after_two_down find v(code) at=6.4u
.meas tran code_after_up_crossing find v(code) at=6.5u
.meas tran code_before_test find v(code) at=7.2u
.meas tran code_in_test find v(code) at=7.4u
.meas tran test_cmp_in_test find v(cmp) at=7.4u
.meas tran code_after_test find v(code) at=8.6u
.meas tran test_cmp_after_test find v(cmp) at=8.6u
.meas tran code_after_halving find v(code) at=8.8u
.meas tran sink_after_halving find v(sink_on) at=8.8u
.meas tran code_upper_ignored find v(code) at=9.0u
.meas tran code_after_second_halving find v(code) at=9.1u
.meas tran sink_held find v(sink_on) at=9.3u
.meas tran code_after_release find v(code) at=9.4u
.meas tran sink_after_release find v(sink_on) at=9.4u

.end
