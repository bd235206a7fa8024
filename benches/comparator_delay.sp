* sa_comparator decision delay at 1 mV overdrive and with one input at 0 V, at the ladder's vref and vref_u

* supplies: the main comparator on its own branch so that its current is read alone
vsup sup 0 {vdd}
rsup sup vdd_pin 0.2
vcmp_meas vdd_pin vdd 0
rlogic sup vdd_logic 0.2
vss vss 0 0

* clock through a kit clock buffer, rising at 50 ns in every 100 ns cycle
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk_src vss vss vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_4

* Taps at the ladder's vref (tap 120) and vref_u (tap 121) from stiff sources, because the
* ladder's kick settles over microseconds and would blur a 1 mV overdrive. The kick bench
* covers the taps' own kick.
.param tap_main={vtop*120/126} tap_upper={vtop*121/126}
vref_src vref_src 0 {tap_main}
vref_u_src vref_u_src 0 {tap_upper}
rref vref_src vref 1
cref vref 0 1n
rref_u vref_u_src vref_u 1
cref_u vref_u 0 1n

* VOUT of each comparator changes while clk is low. Main: +1 mV, -1 mV, +1 mV, then 0 V at
* the fourth edge. Upper: -1 mV, +1 mV, -1 mV, +1 mV, then 0 V at the fifth edge.
vmain main_src 0 pwl(0 {tap_main+1m} 110n {tap_main+1m} 111n {tap_main-1m} 210n {tap_main-1m}
+ 211n {tap_main+1m} 310n {tap_main+1m} 311n 0)
vupper upper_src 0 pwl(0 {tap_upper-1m} 110n {tap_upper-1m} 111n {tap_upper+1m} 210n {tap_upper+1m}
+ 211n {tap_upper-1m} 310n {tap_upper-1m} 311n {tap_upper+1m} 410n {tap_upper+1m} 411n 0)
rmain main_src vout_main 1
cmain vout_main 0 1n
rupper upper_src vout_upper 1
cupper vout_upper 0 1n

* main (vref against VOUT) on the measured branch, upper (VOUT against vref_u) beside it
xdut clk vref vout_main out vdd vss sa_comparator
xupper clk vout_upper vref_u out_upper vdd_logic vss sa_comparator
xload out vss vss vdd_logic vdd_logic load_x sky130_fd_sc_hd__buf_1
xload_upper out_upper vss vss vdd_logic vdd_logic load_upper_x sky130_fd_sc_hd__buf_1

.ic v(out)=0 v(xdut.outb)={vdd} v(out_upper)=0 v(xupper.outb)={vdd}

.control
set num_threads=1
save v(clk) v(out) v(out_upper) v(vdd) i(vcmp_meas)
tran 0.05n 500n
let half = 0.5 * v(vdd)[0]
meas tran t_clk2 when v(clk)=$&half rise=2
meas tran t_clk3 when v(clk)=$&half rise=3
meas tran t_clk4 when v(clk)=$&half rise=4
meas tran t_clk5 when v(clk)=$&half rise=5
meas tran t_rise when v(out)=$&half rise=1
meas tran t_fall when v(out)=$&half fall=1
meas tran t_inn0 when v(out)=$&half rise=2
meas tran t_upper_rise when v(out_upper)=$&half rise=1
meas tran t_upper_fall when v(out_upper)=$&half fall=1
meas tran t_inp0 when v(out_upper)=$&half fall=2
meas tran i_avg avg i(vcmp_meas) from=100n to=300n
let delay_rise_ns = (t_rise - t_clk2) * 1e9
let delay_fall_ns = (t_fall - t_clk3) * 1e9
let delay_inn0_ns = (t_inn0 - t_clk4) * 1e9
let delay_upper_rise_ns = (t_upper_rise - t_clk2) * 1e9
let delay_upper_fall_ns = (t_upper_fall - t_clk3) * 1e9
let delay_inp0_ns = (t_inp0 - t_clk5) * 1e9

* worst of the six; an output that changed before its edge fails the run
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
if delay_inn0_ns > delay_ns
  let delay_ns = delay_inn0_ns
end
if delay_upper_rise_ns > delay_ns
  let delay_ns = delay_upper_rise_ns
end
if delay_upper_fall_ns > delay_ns
  let delay_ns = delay_upper_fall_ns
end
if delay_inp0_ns > delay_ns
  let delay_ns = delay_inp0_ns
end
let early = 0
if delay_rise_ns < 0 | delay_fall_ns < 0 | delay_inn0_ns < 0
  let early = 1
end
if delay_upper_rise_ns < 0 | delay_upper_fall_ns < 0 | delay_inp0_ns < 0
  let early = 1
end
if early
  echo "comparator_delay: an output changed ahead of its clock edge"
  let delay_ns = 1000
end
let supply_ua = i_avg * 1e6
print delay_rise_ns delay_fall_ns delay_inn0_ns delay_upper_rise_ns delay_upper_fall_ns delay_inp0_ns delay_ns supply_ua
.endc

.end
