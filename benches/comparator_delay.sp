* sa_comparator decision delay at 1 mV overdrive and with one input at 0 V, for each of the four thresholds

* supplies: the main comparator on its own branch so that its current is read alone
vsup sup 0 {vdd}
rsup sup vdd_pin 0.2
vcmp_meas vdd_pin vdd 0
rlogic sup vdd_logic 0.2
vss vss 0 0

* clock through a kit clock buffer, rising at 50 ns in every 100 ns cycle
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk_src vss vss vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_4

* Taps at the ladder's vref_l (tap 117), vref (120), vref_u (121) and vtop (126) from stiff
* sources, because the ladder's kick settles over microseconds and would blur a 1 mV
* overdrive. The kick bench covers the taps' own kick.
.param tap_low={vtop*117/126} tap_main={vtop*120/126} tap_upper={vtop*121/126} tap_high={vtop}
vref_l_src vref_l_src 0 {tap_low}
vref_src vref_src 0 {tap_main}
vref_u_src vref_u_src 0 {tap_upper}
vtop_src vtop_src 0 {tap_high}
rref_l vref_l_src vref_l 1
cref_l vref_l 0 1n
rref vref_src vref 1
cref vref 0 1n
rref_u vref_u_src vref_u 1
cref_u vref_u 0 1n
rtop vtop_src vtop 1
ctop vtop 0 1n

* VOUT of each comparator changes while clk is low. Main and low (tap against VOUT): +1 mV,
* -1 mV, +1 mV, then 0 V at the fourth edge. Upper and high (VOUT against tap): -1 mV, +1 mV,
* -1 mV, +1 mV, then 0 V at the fifth edge.
vmain main_src 0 pwl(0 {tap_main+1m} 110n {tap_main+1m} 111n {tap_main-1m} 210n {tap_main-1m}
+ 211n {tap_main+1m} 310n {tap_main+1m} 311n 0)
vlow low_src 0 pwl(0 {tap_low+1m} 110n {tap_low+1m} 111n {tap_low-1m} 210n {tap_low-1m}
+ 211n {tap_low+1m} 310n {tap_low+1m} 311n 0)
vupper upper_src 0 pwl(0 {tap_upper-1m} 110n {tap_upper-1m} 111n {tap_upper+1m} 210n {tap_upper+1m}
+ 211n {tap_upper-1m} 310n {tap_upper-1m} 311n {tap_upper+1m} 410n {tap_upper+1m} 411n 0)
vhigh high_src 0 pwl(0 {tap_high-1m} 110n {tap_high-1m} 111n {tap_high+1m} 210n {tap_high+1m}
+ 211n {tap_high-1m} 310n {tap_high-1m} 311n {tap_high+1m} 410n {tap_high+1m} 411n 0)
rmain main_src vout_main 1
cmain vout_main 0 1n
rlow low_src vout_low 1
clow vout_low 0 1n
rupper upper_src vout_upper 1
cupper vout_upper 0 1n
rhigh high_src vout_high 1
chigh vout_high 0 1n

* main (vref against VOUT) on the measured branch, the others beside it, each loaded by the
* controller's input cell
xdut clk vref vout_main out vdd vss sa_comparator
xlow clk vref_l vout_low out_low vdd_logic vss sa_comparator
xupper clk vout_upper vref_u out_upper vdd_logic vss sa_comparator
xhigh clk vout_high vtop out_high vdd_logic vss sa_comparator
xload out vss vss vdd_logic vdd_logic load_x sky130_fd_sc_hd__buf_1
xload_low out_low vss vss vdd_logic vdd_logic load_low_x sky130_fd_sc_hd__buf_1
xload_upper out_upper vss vss vdd_logic vdd_logic load_upper_x sky130_fd_sc_hd__buf_1
xload_high out_high vss vss vdd_logic vdd_logic load_high_x sky130_fd_sc_hd__buf_1

.ic v(out)=0 v(xdut.outb)={vdd} v(out_low)=0 v(xlow.outb)={vdd}
+ v(out_upper)=0 v(xupper.outb)={vdd} v(out_high)=0 v(xhigh.outb)={vdd}

.control
set num_threads=1
save v(clk) v(out) v(out_low) v(out_upper) v(out_high) v(vdd) i(vcmp_meas)
tran 0.05n 500n
let half = 0.5 * v(vdd)[0]
meas tran t_clk2 when v(clk)=$&half rise=2
meas tran t_clk3 when v(clk)=$&half rise=3
meas tran t_clk4 when v(clk)=$&half rise=4
meas tran t_clk5 when v(clk)=$&half rise=5
meas tran i_avg avg i(vcmp_meas) from=100n to=300n

* tap against VOUT: out rises at edge 2, falls at edge 3, rises again with VOUT at 0 V at edge 4
meas tran t_main_rise when v(out)=$&half rise=1
meas tran t_main_fall when v(out)=$&half fall=1
meas tran t_main_zero when v(out)=$&half rise=2
meas tran t_low_rise when v(out_low)=$&half rise=1
meas tran t_low_fall when v(out_low)=$&half fall=1
meas tran t_low_zero when v(out_low)=$&half rise=2

* VOUT against tap: out rises at edge 2, falls at edge 3 and again with VOUT at 0 V at edge 5
meas tran t_upper_rise when v(out_upper)=$&half rise=1
meas tran t_upper_fall when v(out_upper)=$&half fall=1
meas tran t_upper_zero when v(out_upper)=$&half fall=2
meas tran t_high_rise when v(out_high)=$&half rise=1
meas tran t_high_fall when v(out_high)=$&half fall=1
meas tran t_high_zero when v(out_high)=$&half fall=2

let main_rise_ns = (t_main_rise - t_clk2) * 1e9
let main_fall_ns = (t_main_fall - t_clk3) * 1e9
let main_zero_ns = (t_main_zero - t_clk4) * 1e9
let low_rise_ns = (t_low_rise - t_clk2) * 1e9
let low_fall_ns = (t_low_fall - t_clk3) * 1e9
let low_zero_ns = (t_low_zero - t_clk4) * 1e9
let upper_rise_ns = (t_upper_rise - t_clk2) * 1e9
let upper_fall_ns = (t_upper_fall - t_clk3) * 1e9
let upper_zero_ns = (t_upper_zero - t_clk5) * 1e9
let high_rise_ns = (t_high_rise - t_clk2) * 1e9
let high_fall_ns = (t_high_fall - t_clk3) * 1e9
let high_zero_ns = (t_high_zero - t_clk5) * 1e9

* each comparator's slowest decision, and the slowest of the four
let delay_main_ns = max(max(main_rise_ns, main_fall_ns), main_zero_ns)
let delay_low_ns = max(max(low_rise_ns, low_fall_ns), low_zero_ns)
let delay_upper_ns = max(max(upper_rise_ns, upper_fall_ns), upper_zero_ns)
let delay_high_ns = max(max(high_rise_ns, high_fall_ns), high_zero_ns)
let delay_ns = max(max(delay_main_ns, delay_low_ns), max(delay_upper_ns, delay_high_ns))

* each comparator's fastest decision, for the hold constraint
let fastest_ns = min(min(min(main_rise_ns, main_fall_ns), min(main_zero_ns, low_rise_ns)), min(low_fall_ns, low_zero_ns))
let fastest_ns = min(fastest_ns, min(min(min(upper_rise_ns, upper_fall_ns), min(upper_zero_ns, high_rise_ns)), min(high_fall_ns, high_zero_ns)))

* an output that changed ahead of its clock edge fails the run
if fastest_ns < 0
  echo "comparator_delay: an output changed ahead of its clock edge"
  let delay_ns = 1000
end
let supply_ua = i_avg * 1e6
print main_zero_ns upper_zero_ns low_zero_ns high_zero_ns
print delay_main_ns delay_low_ns delay_upper_ns delay_high_ns delay_ns fastest_ns supply_ua
.endc

.end
