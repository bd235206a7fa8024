* switch array code sweep in test mode, VOUT held at 0.9 V, after the deck's stimulus

* The bond wire rings by only microamperes, and the default chgtol would follow that in sub-ns steps.
.option chgtol=1e-13
* Gear integration, because trapezoidal integration rings point to point on the
* clock net after every falling edge.
.option method=gear bypass=1

.include ../spice/power_stage.spice
.include ../spice/ldo_ctrl_cosim.spice

.csparam vhalf={vdd/2}
.csparam fbb={fbb}

* battery through 0.2 Ohm and 1 nH to the board, where vin and vin_ctrl are joined
vbat bat 0 {vdd}
rbat bat bat_l 0.2
lbat bat_l vin 1n
vctrl_join vin vin_ctrl 0
vss vss 0 0

* clock through a kit clock buffer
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

* comparator inputs of the controller, tied low
rbelow below vss 10k
runder under vss 10k
rover over vss 10k
rupper upper vss 10k

rtc0 tc0_src tc0 1k
rtc1 tc1_src tc1 1k
rtc2 tc2_src tc2 1k
rtc3 tc3_src tc3 1k
rtc4 tc4_src tc4 1k
rtc5 tc5_src tc5 1k
rtc6 tc6_src tc6 1k
rtc7 tc7_src tc7 1k

* controller and power stage
xctrl clk rst_n below under over upper test_en tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7
+ code0 code1 code2 code3 code4 code5 code6 code7 sink test_cmp vin_ctrl vss ldo_ctrl_cosim
xstage code0 code1 code2 code3 code4 code5 code6 code7 vin vin_ctrl vss vout power_stage

.control
set num_threads=1

* Forward body bias is a later part of the design, so a run that asks for it stops here.
if fbb <> 0
  echo "dnl: forward body bias (fbb) is not built, so this bench prints no figures"
  rusage totalcputime
  quit
end

save i(vpin) v(clk_src) v(vin_ctrl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xstage.gate0) v(xstage.gate1) v(xstage.gate2) v(xstage.gate3)
+ v(xstage.gate4) v(xstage.gate5) v(xstage.gate6) v(xstage.gate7)

* Steps of at most 1 ns. The truncation error control cannot see the last millivolt
* of a gate's settling, which is far inside reltol of its swing, and with 1.5 ns steps
* code 128 already read 0.3 LSB off.
tran 0.5n $&tstop 0 1n

* Each code's current is its mean over the last 4 ns to 1 ns ahead of the rising edge
* that ends its cycle. In a 25 ns cycle an earlier window sits on the last millivolt of
* gate7's settling after a midscale step, where the reading depends on the step size.
set tranplot = $curplot
let charge = integ(i(vpin))
let next_edge = vector($&ncodes)
let index = 0
while index < $&ncodes
  let edge = index + $&first_edge
  meas tran t_edge when v(clk_src)=$&vhalf rise=$&edge
  let next_edge[index] = t_edge
  let index = index + 1
end
linearize charge v(vin_ctrl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xstage.gate0) v(xstage.gate1) v(xstage.gate2) v(xstage.gate3)
+ v(xstage.gate4) v(xstage.gate5) v(xstage.gate6) v(xstage.gate7)
set sweep = $curplot

* The code is read back from the controller's outputs at the start of each window.
let codes = vector($&ncodes)
let currents = vector($&ncodes)
let supply = vector($&ncodes)
let g0 = vector($&ncodes)
let g1 = vector($&ncodes)
let g2 = vector($&ncodes)
let g3 = vector($&ncodes)
let g4 = vector($&ncodes)
let g5 = vector($&ncodes)
let g6 = vector($&ncodes)
let g7 = vector($&ncodes)
let index = 0
while index < $&ncodes
  let stop = floor({$tranplot}.next_edge[index] / 0.5n + 0.5) - 2
  let start = stop - 6
  let codes[index] = (v(code0)[start] gt $&vhalf) + 2 * (v(code1)[start] gt $&vhalf)
  + + 4 * (v(code2)[start] gt $&vhalf) + 8 * (v(code3)[start] gt $&vhalf)
  + + 16 * (v(code4)[start] gt $&vhalf) + 32 * (v(code5)[start] gt $&vhalf)
  + + 64 * (v(code6)[start] gt $&vhalf) + 128 * (v(code7)[start] gt $&vhalf)
  let currents[index] = (charge[stop] - charge[start]) / 3n
  let supply[index] = v(vin_ctrl)[start]
  let g0[index] = v(xstage.gate0)[start]
  let g1[index] = v(xstage.gate1)[start]
  let g2[index] = v(xstage.gate2)[start]
  let g3[index] = v(xstage.gate3)[start]
  let g4[index] = v(xstage.gate4)[start]
  let g5[index] = v(xstage.gate5)[start]
  let g6[index] = v(xstage.gate6)[start]
  let g7[index] = v(xstage.gate7)[start]
  let index = index + 1
end

* code and current
setplot new
let code = {$sweep}.codes
let array_current = {$sweep}.currents
wrdata array_current.txt code array_current

* gates and their supply at the start of each window
setplot new
let code = {$sweep}.codes
let vin_ctrl = {$sweep}.supply
let gate0 = {$sweep}.g0
let gate1 = {$sweep}.g1
let gate2 = {$sweep}.g2
let gate3 = {$sweep}.g3
let gate4 = {$sweep}.g4
let gate5 = {$sweep}.g5
let gate6 = {$sweep}.g6
let gate7 = {$sweep}.g7
wrdata gate_sample.txt code vin_ctrl gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
rusage totalcputime accept rejected traniter
.endc
