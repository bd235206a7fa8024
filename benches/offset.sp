* main comparator trip point and tap kickback, VOUT ramped slowly through vref

* supplies
vsup sup 0 {vdd}
rsup sup vdd 0.2
vss vss 0 0

* clock through a kit clock buffer
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reference ladder from the chip's top
vtop_src top_src 0 {vtop}
rtop top_src vtop 100
xladder vtop vref vref_l vref_u vss ref_ladder

* VOUT ramp on the output capacitor, held at vstart until thold
* The fine pass first holds VOUT vpre lower until tpre. The first evaluation
* after the operating point starts with the tail at about 0.77 V instead of near
* 0 V, and at ff and 1.4 V it decided against 6 mV of input.
.param vstart={vtop*20/21 - 12m} slope=5e3 thold=1n vref_start={vtop*20/21}
.param vpre=0 tpre=0.5n
vramp ramp 0 pwl(0 {vstart - vpre} {tpre} {vstart - vpre} {tpre + 0.1n} {vstart} {thold} {vstart}
+ {thold + 20u} {vstart + 20u*slope})
rramp ramp vout 1
resr vout cout_top 0.02
cout cout_top 0 100n

* main comparator with its next stage
xdut clk vref vout below vdd vss sa_comparator
xload below vss vss vdd vdd below_x sky130_fd_sc_hd__buf_1

.ic v(vref)={vref_start} v(vref_l)={vtop*13/14} v(vref_u)={vtop*121/126} v(vout)={vstart - vpre} v(cout_top)={vstart - vpre}
+ v(below)={vdd} v(xdut.outb)=0

.control
set num_threads=1
save v(clk) v(below) v(vout) v(vref) v(vtop)
stop when v(below) < 0.4

* Coarse pass: 0.5 mV per cycle from 12 mV below the tap. It takes the fine
* pass's 0.5 ns step, because at 2 ns the decision moved by up to 3 mV and the
* fine pass then missed the trip point.
tran 0.5n 20u
meas tran t_coarse when v(clk)=0.5 rise=last
meas tran v_coarse find v(vout) at=t_coarse
let t_before = t_coarse - 5n
meas tran v_tap find v(vref) at=t_before

* Fine pass: 0.04 mV per cycle from just below the coarse trip point. The tap
* starts where the coarse pass left it before its last evaluation, because the
* ladder needs several microseconds to reach its kickback steady state.
let v_fine = v_coarse - 0.8m
alterparam vstart = $&v_fine
alterparam slope = 400
alterparam vpre = 12m
alterparam tpre = 200n
alterparam thold = 1u
alterparam vref_start = $&v_tap
reset
stop when v(below) < 0.4
tran 0.5n 10u
meas tran t_below when v(below)=0.5 fall=1
meas tran t_edge when v(clk)=0.5 rise=last
meas tran v_trip find v(vout) at=t_edge
meas tran v_top find v(vtop) at=t_edge
let offset_mv = (v_trip - v_top * 20 / 21) * 1000

* kickback: mean tap shift during the fine ramp
meas tran vref_mean avg v(vref) from=0 to=t_edge
meas tran vtop_mean avg v(vtop) from=0 to=t_edge
let kick_mv = (vref_mean - vtop_mean * 20 / 21) * 1000
let decision_ns = (t_below - t_edge) * 1e9

* A fine pass that trips before its ramp started past the trip point.
if t_below < 1u
  echo "offset: fine pass tripped before its ramp"
  let offset_mv = 1000
end
print offset_mv kick_mv decision_ns
rusage totalcputime
.endc

.end
