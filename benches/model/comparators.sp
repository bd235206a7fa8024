* lovdropreg comparator trip points and clock-to-output delays for the model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/kit_cells.spice

* supplies as in the loop, comparators on the battery through 0.2 Ohm
vsup sup 0 {vdd}
rsup sup vdd 0.2
vss vss 0 0

* clock frequency as a node, for the control section
vfclk fclk_node 0 {fclk}

* clock through a kit clock buffer, rising at 50 ns in every 100 ns cycle
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
vclk_supply clk_supply_src 0 {vdd}
rclk_supply clk_supply_src clk_supply 1
xclkbuf clk_src vss vss clk_supply clk_supply clk sky130_fd_sc_hd__clkbuf_4

* reference ladder from the chip's top
vtop_src top_src 0 {vtop}
rtop top_src vtop 100
xladder vtop vref vref_l vref_u vss ref_ladder

* One VOUT per comparator, so that all four windows run at once. Each starts 12 mV
* above its tap for 300 ns (clear first evaluations), holds 3 mV above it, falls at
* 0.2 mV per cycle from 525 ns to 3 mV below, then steps 2 mV either side of the tap
* for the delays (edges 36 and 37).
.param tap_main={vtop*120/126} tap_low={vtop*117/126} tap_high={vtop} tap_upper={vtop*121/126}
.param window=3m drop=12m overdrive=2m

vramp_main ramp_main 0 pwl(0 {tap_main+drop} 325n {tap_main+drop} 326n {tap_main+window}
+ 525n {tap_main+window} 3.525u {tap_main-window} 3.625u {tap_main-window}
+ 3.626u {tap_main+overdrive} 3.725u {tap_main+overdrive} 3.726u {tap_main-overdrive})
vramp_low ramp_low 0 pwl(0 {tap_low+drop} 325n {tap_low+drop} 326n {tap_low+window}
+ 525n {tap_low+window} 3.525u {tap_low-window} 3.625u {tap_low-window}
+ 3.626u {tap_low+overdrive} 3.725u {tap_low+overdrive} 3.726u {tap_low-overdrive})
vramp_high ramp_high 0 pwl(0 {tap_high+drop} 325n {tap_high+drop} 326n {tap_high+window}
+ 525n {tap_high+window} 3.525u {tap_high-window} 3.625u {tap_high-window}
+ 3.626u {tap_high+overdrive} 3.725u {tap_high+overdrive} 3.726u {tap_high-overdrive})
vramp_upper ramp_upper 0 pwl(0 {tap_upper+drop} 325n {tap_upper+drop} 326n {tap_upper+window}
+ 525n {tap_upper+window} 3.525u {tap_upper-window} 3.625u {tap_upper-window}
+ 3.626u {tap_upper+overdrive} 3.725u {tap_upper+overdrive} 3.726u {tap_upper-overdrive})
rramp_main ramp_main vout_main 1
rramp_low ramp_low vout_low 1
rramp_high ramp_high vout_high 1
rramp_upper ramp_upper vout_upper 1
cout_main vout_main 0 1n
cout_low vout_low 0 1n
cout_high vout_high 0 1n
cout_upper vout_upper 0 1n

* comparators as wired in ldo_analog, each loaded by the controller's input cell
xmain clk vref vout_main below vdd vss sa_comparator
xlow clk vref_l vout_low under vdd vss sa_comparator
xhigh clk vout_high vtop over vdd vss sa_comparator
xupper clk vout_upper vref_u upper vdd vss sa_comparator
xin_below below vss vss vdd vdd below_b sky130_fd_sc_hd__buf_1
xin_under under vss vss vdd vdd under_b sky130_fd_sc_hd__buf_1
xin_over over vss vss vdd vdd over_b sky130_fd_sc_hd__buf_1
xin_upper upper vss vss vdd vdd upper_b sky130_fd_sc_hd__buf_1

* every latch starts in the state of VOUT above its trip point, the taps at their DC values
.ic v(below)=0 v(xmain.outb)={vdd} v(under)=0 v(xlow.outb)={vdd}
+ v(over)={vdd} v(xhigh.outb)=0 v(upper)={vdd} v(xupper.outb)=0
+ v(vref)={tap_main} v(vref_l)={tap_low} v(vref_u)={tap_upper}

.control
set num_threads=1

* taps at DC, so that the windows follow a ladder that is not where it should be
op
let dc_vref = v(vref)
let dc_vref_l = v(vref_l)
let dc_vtop = v(vtop)
let dc_vref_u = v(vref_u)
print dc_vref dc_vref_l dc_vtop dc_vref_u
alterparam tap_main = $&dc_vref
alterparam tap_low = $&dc_vref_l
alterparam tap_high = $&dc_vtop
alterparam tap_upper = $&dc_vref_u
reset

save v(sup) v(fclk_node) v(clk) v(below) v(under) v(over) v(upper) v(vout_main) v(vout_low) v(vout_high) v(vout_upper)
+ v(vref) v(vref_l) v(vtop) v(vref_u)
tran 0.5n 3.85u
let half = 0.5 * v(sup)[0]
let f = v(fclk_node)[0]

* trip: first change of each latch after the ramp starts, between the VOUT of that edge and the one before
meas tran t_main when v(below)=$&half rise=1 from=0.5u
meas tran t_low when v(under)=$&half rise=1 from=0.5u
meas tran t_high when v(over)=$&half fall=1 from=0.5u
meas tran t_upper when v(upper)=$&half fall=1 from=0.5u
let edge_main = floor((t_main - 0.5 / f) * f)
let edge_low = floor((t_low - 0.5 / f) * f)
let edge_high = floor((t_high - 0.5 / f) * f)
let edge_upper = floor((t_upper - 0.5 / f) * f)
let at_main = (edge_main + 0.5) / f
let before_main = (edge_main - 0.5) / f
let at_low = (edge_low + 0.5) / f
let before_low = (edge_low - 0.5) / f
let at_high = (edge_high + 0.5) / f
let before_high = (edge_high - 0.5) / f
let at_upper = (edge_upper + 0.5) / f
let before_upper = (edge_upper - 0.5) / f
meas tran v_main_at find v(vout_main) at=at_main
meas tran v_main_before find v(vout_main) at=before_main
meas tran v_low_at find v(vout_low) at=at_low
meas tran v_low_before find v(vout_low) at=before_low
meas tran v_high_at find v(vout_high) at=at_high
meas tran v_high_before find v(vout_high) at=before_high
meas tran v_upper_at find v(vout_upper) at=at_upper
meas tran v_upper_before find v(vout_upper) at=before_upper
let trip_main = (v_main_at + v_main_before) / 2
let trip_low = (v_low_at + v_low_before) / 2
let trip_high = (v_high_at + v_high_before) / 2
let trip_upper = (v_upper_at + v_upper_before) / 2

* taps over the window
meas tran tap_main_mean avg v(vref) from=0.5u to=3.5u
meas tran tap_low_mean avg v(vref_l) from=0.5u to=3.5u
meas tran tap_high_mean avg v(vtop) from=0.5u to=3.5u
meas tran tap_upper_mean avg v(vref_u) from=0.5u to=3.5u

* delays at 2 mV: back above the tap at edge 36, below it again at edge 37
meas tran clk36 when v(clk)=$&half rise=37
meas tran clk37 when v(clk)=$&half rise=38
meas tran main_up when v(below)=$&half fall=1 from=3.6u
meas tran main_down when v(below)=$&half rise=1 from=3.7u
meas tran low_up when v(under)=$&half fall=1 from=3.6u
meas tran low_down when v(under)=$&half rise=1 from=3.7u
meas tran high_up when v(over)=$&half rise=1 from=3.6u
meas tran high_down when v(over)=$&half fall=1 from=3.7u
meas tran upper_up when v(upper)=$&half rise=1 from=3.6u
meas tran upper_down when v(upper)=$&half fall=1 from=3.7u
let delay_main_up = main_up - clk36
let delay_main_down = main_down - clk37
let delay_low_up = low_up - clk36
let delay_low_down = low_down - clk37
let delay_high_up = high_up - clk36
let delay_high_down = high_down - clk37
let delay_upper_up = upper_up - clk36
let delay_upper_down = upper_down - clk37

print tap_main_mean tap_low_mean tap_high_mean tap_upper_mean
print edge_main edge_low edge_high edge_upper trip_main trip_low trip_high trip_upper
print delay_main_up delay_main_down delay_low_up delay_low_down delay_high_up delay_high_down
print delay_upper_up delay_upper_down
rusage totalcputime
.endc

.end
