* sa_comparator decision delay at 1 mV overdrive and with one input at 0 V

* supplies: the comparator on its own branch so that its current is read alone
vsup sup 0 {vdd}
rsup sup vdd_pin 0.2
vcmp_meas vdd_pin vdd 0
rlogic sup vdd_logic 0.2
vss vss 0 0

* clock through a kit clock buffer, rising at 50 ns in every 100 ns cycle
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk_src vss vss vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_4

* inputs change while clk is low: -1 mV, +1 mV, -1 mV, inn at 0 V, inp at 0 V
vinp inp_src 0 pwl(0 0.899 110n 0.899 111n 0.901 210n 0.901 211n 0.899 310n 0.899 311n 0.9
+ 410n 0.9 411n 0)
vinn inn_src 0 pwl(0 0.9 310n 0.9 311n 0 410n 0 411n 0.945)
rinp inp_src inp 1
cinp inp 0 1n
rinn inn_src inn 1
cinn inn 0 1n

xdut clk inp inn out vdd vss sa_comparator
xload out vss vss vdd_logic vdd_logic load_x sky130_fd_sc_hd__buf_1

.ic v(out)=0 v(xdut.outb)={vdd}

.control
set num_threads=1
save v(clk) v(out) v(vdd) i(vcmp_meas)
tran 0.05n 500n
let half = 0.5 * v(vdd)[0]
meas tran t_clk1 when v(clk)=$&half rise=2
meas tran t_out1 when v(out)=$&half rise=1
meas tran t_clk2 when v(clk)=$&half rise=3
meas tran t_out2 when v(out)=$&half fall=1
meas tran t_clk3 when v(clk)=$&half rise=4
meas tran t_out3 when v(out)=$&half rise=2
meas tran t_clk4 when v(clk)=$&half rise=5
meas tran t_out4 when v(out)=$&half fall=2
meas tran i_avg avg i(vcmp_meas) from=100n to=300n
let delay_rise_ns = (t_out1 - t_clk1) * 1e9
let delay_fall_ns = (t_out2 - t_clk2) * 1e9
let delay_inn0_ns = (t_out3 - t_clk3) * 1e9
let delay_inp0_ns = (t_out4 - t_clk4) * 1e9
* worst of the four
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
if delay_inn0_ns > delay_ns
  let delay_ns = delay_inn0_ns
end
if delay_inp0_ns > delay_ns
  let delay_ns = delay_inp0_ns
end
let supply_ua = i_avg * 1e6
print delay_rise_ns delay_fall_ns delay_inn0_ns delay_inp0_ns delay_ns supply_ua
.endc

.end
