* comparator trip points on the ladder taps against the same comparators on stiff copies of the taps

* supplies
vsup sup 0 {vdd}
rsup sup vdd 0.2
vss vss 0 0

* clock through a kit clock buffer
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* ladder from the chip's top through its source impedance
.param rtop=100
vtop_src top_src 0 {vtop}
rtop top_src vtop {rtop}
xladder vtop vref vref_l vref_u vss ref_ladder

* stiff copies at the taps' DC values, which the control section takes from the operating point
.param tap_main={vtop*120/126} tap_low={vtop*117/126} tap_high={vtop} tap_upper={vtop*121/126}
vstiff_main stiff_main 0 {tap_main}
vstiff_low stiff_low 0 {tap_low}
vstiff_high stiff_high 0 {tap_high}
vstiff_upper stiff_upper 0 {tap_upper}

* One VOUT per tap, shared by its two comparators. Each starts 12 mV below its tap,
* holds 1.5 mV below it until the ladder has reached its kick steady state at 4 us,
* then rises by 0.03 mV per cycle.
.param drop=12m start=1.5m slope=300 thold=4u tend=14u
vramp_main ramp_main 0 pwl(0 {tap_main-drop} 300n {tap_main-drop} 301n {tap_main-start}
+ {thold} {tap_main-start} {tend} {tap_main-start+(tend-thold)*slope})
vramp_low ramp_low 0 pwl(0 {tap_low-drop} 300n {tap_low-drop} 301n {tap_low-start}
+ {thold} {tap_low-start} {tend} {tap_low-start+(tend-thold)*slope})
vramp_high ramp_high 0 pwl(0 {tap_high-drop} 300n {tap_high-drop} 301n {tap_high-start}
+ {thold} {tap_high-start} {tend} {tap_high-start+(tend-thold)*slope})
vramp_upper ramp_upper 0 pwl(0 {tap_upper-drop} 300n {tap_upper-drop} 301n {tap_upper-start}
+ {thold} {tap_upper-start} {tend} {tap_upper-start+(tend-thold)*slope})
rramp_main ramp_main vout_main 1
rramp_low ramp_low vout_low 1
rramp_high ramp_high vout_high 1
rramp_upper ramp_upper vout_upper 1
cout_main vout_main 0 1n
cout_low vout_low 0 1n
cout_high vout_high 0 1n
cout_upper vout_upper 0 1n

* comparators wired as in the regulator, on the ladder and on the stiff copies
xmain clk vref vout_main below vdd vss sa_comparator
xlow clk vref_l vout_low under vdd vss sa_comparator
xhigh clk vout_high vtop over vdd vss sa_comparator
xupper clk vout_upper vref_u upper vdd vss sa_comparator
xmain_s clk stiff_main vout_main below_s vdd vss sa_comparator
xlow_s clk stiff_low vout_low under_s vdd vss sa_comparator
xhigh_s clk vout_high stiff_high over_s vdd vss sa_comparator
xupper_s clk vout_upper stiff_upper upper_s vdd vss sa_comparator

* each loaded by one kit cell input
xin1 below vss vss vdd vdd b1 sky130_fd_sc_hd__buf_1
xin2 under vss vss vdd vdd b2 sky130_fd_sc_hd__buf_1
xin3 over vss vss vdd vdd b3 sky130_fd_sc_hd__buf_1
xin4 upper vss vss vdd vdd b4 sky130_fd_sc_hd__buf_1
xin5 below_s vss vss vdd vdd b5 sky130_fd_sc_hd__buf_1
xin6 under_s vss vss vdd vdd b6 sky130_fd_sc_hd__buf_1
xin7 over_s vss vss vdd vdd b7 sky130_fd_sc_hd__buf_1
xin8 upper_s vss vss vdd vdd b8 sky130_fd_sc_hd__buf_1

* every latch starts in the state of VOUT below its trip point
.ic v(below)={vdd} v(xmain.outb)=0 v(under)={vdd} v(xlow.outb)=0
+ v(over)=0 v(xhigh.outb)={vdd} v(upper)=0 v(xupper.outb)={vdd}
+ v(below_s)={vdd} v(xmain_s.outb)=0 v(under_s)={vdd} v(xlow_s.outb)=0
+ v(over_s)=0 v(xhigh_s.outb)={vdd} v(upper_s)=0 v(xupper_s.outb)={vdd}

.control
set num_threads=1

* stiff copies at the taps' DC values
op
let dc_main = v(vref)
let dc_low = v(vref_l)
let dc_high = v(vtop)
let dc_upper = v(vref_u)
alterparam tap_main = $&dc_main
alterparam tap_low = $&dc_low
alterparam tap_high = $&dc_high
alterparam tap_upper = $&dc_upper
reset

save v(clk) v(sup) v(below) v(under) v(over) v(upper) v(below_s) v(under_s) v(over_s) v(upper_s)
+ v(vout_main) v(vout_low) v(vout_high) v(vout_upper) v(vref) v(vref_l) v(vtop) v(vref_u)
tran 0.5n 14u
let half = 0.5 * v(sup)[0]
let f = 1 / 100n

* trip: VOUT at the edge whose decision first changes after the hold
meas tran t_main when v(below)=$&half fall=1 from=3.9u
meas tran t_main_s when v(below_s)=$&half fall=1 from=3.9u
meas tran t_low when v(under)=$&half fall=1 from=3.9u
meas tran t_low_s when v(under_s)=$&half fall=1 from=3.9u
meas tran t_high when v(over)=$&half rise=1 from=3.9u
meas tran t_high_s when v(over_s)=$&half rise=1 from=3.9u
meas tran t_upper when v(upper)=$&half rise=1 from=3.9u
meas tran t_upper_s when v(upper_s)=$&half rise=1 from=3.9u
let at_main = (floor((t_main - 50n) / 100n) + 0.5) * 100n
let at_main_s = (floor((t_main_s - 50n) / 100n) + 0.5) * 100n
let at_low = (floor((t_low - 50n) / 100n) + 0.5) * 100n
let at_low_s = (floor((t_low_s - 50n) / 100n) + 0.5) * 100n
let at_high = (floor((t_high - 50n) / 100n) + 0.5) * 100n
let at_high_s = (floor((t_high_s - 50n) / 100n) + 0.5) * 100n
let at_upper = (floor((t_upper - 50n) / 100n) + 0.5) * 100n
let at_upper_s = (floor((t_upper_s - 50n) / 100n) + 0.5) * 100n
meas tran v_main find v(vout_main) at=at_main
meas tran v_main_s find v(vout_main) at=at_main_s
meas tran v_low find v(vout_low) at=at_low
meas tran v_low_s find v(vout_low) at=at_low_s
meas tran v_high find v(vout_high) at=at_high
meas tran v_high_s find v(vout_high) at=at_high_s
meas tran v_upper find v(vout_upper) at=at_upper
meas tran v_upper_s find v(vout_upper) at=at_upper_s

* A trip inside the hold means the window missed it.
let early = 0
if t_main < 4u | t_main_s < 4u | t_low < 4u | t_low_s < 4u
  let early = 1
end
if t_high < 4u | t_high_s < 4u | t_upper < 4u | t_upper_s < 4u
  let early = 1
end

let residue_main_mv = (v_main - v_main_s) * 1000
let residue_low_mv = (v_low - v_low_s) * 1000
let residue_high_mv = (v_high - v_high_s) * 1000
let residue_upper_mv = (v_upper - v_upper_s) * 1000
let residue_mv = abs(residue_main_mv)
if abs(residue_low_mv) > residue_mv
  let residue_mv = abs(residue_low_mv)
end
if abs(residue_high_mv) > residue_mv
  let residue_mv = abs(residue_high_mv)
end
if abs(residue_upper_mv) > residue_mv
  let residue_mv = abs(residue_upper_mv)
end
if early
  echo "kick: a trip fell inside the hold"
  let residue_mv = 1000
end

* over threshold, for the runs of the source impedance
let over_v = v_high
print residue_main_mv residue_low_mv residue_high_mv residue_upper_mv residue_mv over_v
rusage totalcputime
.endc

.end
