* lovdropreg switch array code sweep in test mode, VOUT held at 0.9 V

* The bond wires ring by only microamperes, and the default chgtol would follow that in sub-ns steps.
.option chgtol=1e-13
* Gear integration, because trapezoidal integration rings point to point on the
* clock net after every falling edge.
.option method=gear bypass=1

.include ../spice/ldo_analog.spice
.include ../spice/ldo_ctrl_cosim.spice

* one code per clock cycle
.param tcode=25n
.param thigh=20n

* battery through 0.2 Ohm and 1 nH to the board, where vin and vin_ctrl are joined
vbat bat 0 {vdd}
rbat bat bat_l 0.2
lbat bat_l vin 1n
vctrl_join vin vin_ctrl 0
vss vss 0 0

* reference top from the chip
vtop_src top_src 0 {vtop}
rtop top_src vtop 100

* 40 MHz clock through a kit clock buffer, rising edges on multiples of tcode
* The clock is high for 20 ns so that the gates settle before the comparators
* are reset, because the reset slows the last millivolt of gate settling. In
* the 5 ns low phase the comparators do not fully reset, so their decisions
* mean nothing here. Only their share of the pin current matters, and that is
* taken out below.
vclk clk_src 0 pulse(0 {vdd} {tcode-0.5n} 1n 1n {thigh-1n} {tcode})
xclkbuf clk_src vss vss vin_ctrl vin_ctrl clk sky130_fd_sc_hd__clkbuf_4

* output pin held at 0.9 V by a remote-sensed source, in place of the capacitor
* With no capacitor the pin current is the array current at every instant, and
* 10 mOhm moves VOUT by only 40 uV over full scale.
vpin vout vout_board 0
vhold hold 0 0.9
rhold hold vout_board 0.01

* reset released after 10 ns, test mode on
vrst rst_src 0 pwl(0 0 10n 0 11n {vdd})
rrst rst_src rst_n 1k
vtest test_src 0 {vdd}
rtest_en test_src test_en 1k

* test code: a binary count, each bit changing on a falling clock edge
* The synchroniser lets the code follow test_code from the third rising edge,
* so code k is held from the rising edge at (k + 4) tcode.
vtc0 tc0_src 0 pulse(0 {vdd} {4*tcode+thigh-0.5n} 1n 1n {1*tcode-1n} {2*tcode})
vtc1 tc1_src 0 pulse(0 {vdd} {5*tcode+thigh-0.5n} 1n 1n {2*tcode-1n} {4*tcode})
vtc2 tc2_src 0 pulse(0 {vdd} {7*tcode+thigh-0.5n} 1n 1n {4*tcode-1n} {8*tcode})
vtc3 tc3_src 0 pulse(0 {vdd} {11*tcode+thigh-0.5n} 1n 1n {8*tcode-1n} {16*tcode})
vtc4 tc4_src 0 pulse(0 {vdd} {19*tcode+thigh-0.5n} 1n 1n {16*tcode-1n} {32*tcode})
vtc5 tc5_src 0 pulse(0 {vdd} {35*tcode+thigh-0.5n} 1n 1n {32*tcode-1n} {64*tcode})
vtc6 tc6_src 0 pulse(0 {vdd} {67*tcode+thigh-0.5n} 1n 1n {64*tcode-1n} {128*tcode})
vtc7 tc7_src 0 pulse(0 {vdd} {131*tcode+thigh-0.5n} 1n 1n {128*tcode-1n} {256*tcode})
rtc0 tc0_src tc0 1k
rtc1 tc1_src tc1 1k
rtc2 tc2_src tc2 1k
rtc3 tc3_src tc3 1k
rtc4 tc4_src tc4 1k
rtc5 tc5_src tc5 1k
rtc6 tc6_src tc6 1k
rtc7 tc7_src tc7 1k

* regulator core and controller
xana vin vin_ctrl vss vout vtop clk code0 code1 code2 code3 code4 code5 code6 code7 below under over ldo_analog
xctrl clk rst_n below under over test_en tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7
+ code0 code1 code2 code3 code4 code5 code6 code7 test_cmp vin_ctrl vss ldo_ctrl_cosim

* The taps are left to the operating point, which has their mismatched values.
* Nominal values set by .ic would drift during the sweep.

.control
set num_threads=1
save i(vpin)

* Steps of at most 1 ns keep the gates within a small fraction of a millivolt
* while they settle. A millivolt on gate7 moves the current by about 0.2 LSB,
* and 2 ns steps already left errors of 0.07 LSB.
tran 0.5n 6.5u 0 1n

* Each code's current is its mean from 13.5 ns to 19.5 ns after the code's own
* rising edge, once the gates have settled. Only the midscale steps are still
* about 0.06 LSB off there at tt and 1.1 V. The comparators' share of
* the pin current in that window is the same at every code. It is replaced by
* the mean over the whole first cycle at code 0, where their charge sums to
* zero, so code 0 reads the leakage itself.
let charge = integ(i(vpin))
linearize charge
set sweep = $curplot
let period = (charge[250] - charge[200]) / 25n
let window = (charge[239] - charge[227]) / 6n
let currents = vector(256)
let code = 0
while code < 256
  let start = (code + 4) * 50 + 27
  let stop = (code + 4) * 50 + 39
  let currents[code] = (charge[stop] - charge[start]) / 6n - window + period
  let code = code + 1
end

setplot new
let array_current = {$sweep}.currents
wrdata array_current.txt array_current
rusage totalcputime
.endc

.end
