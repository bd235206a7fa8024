* switch array with its gate drivers: full scale, leakage and gate edges

* The 1 nH bond wire would otherwise force sub-nanosecond steps through
* harmless ringing.
.option chgtol=1e-13

.include ../spice/power_stage.spice

* battery through 0.2 Ohm and 1 nH to the board, where vin and vin_ctrl are joined
vbat bat 0 {vdd}
rbat bat bat_l 0.2
lbat bat_l vin 1n
vctrl_join vin vin_ctrl 0

* output held at 0.9 V
vhold hold 0 0.9
rhold hold vout 0.1

* code 0, then 255 from 200 ns to 400 ns, then 0
vcode code 0 pulse(0 {vdd} 200n 1n 1n 199n 1u)

* controller output cells
xbuf0 code 0 0 vin_ctrl vin_ctrl bit0 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vin_ctrl vin_ctrl bit1 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vin_ctrl vin_ctrl bit2 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vin_ctrl vin_ctrl bit3 sky130_fd_sc_hd__buf_2
xbuf4 code 0 0 vin_ctrl vin_ctrl bit4 sky130_fd_sc_hd__buf_2
xbuf5 code 0 0 vin_ctrl vin_ctrl bit5 sky130_fd_sc_hd__buf_2
xbuf6 code 0 0 vin_ctrl vin_ctrl bit6 sky130_fd_sc_hd__buf_2
xbuf7 code 0 0 vin_ctrl vin_ctrl bit7 sky130_fd_sc_hd__buf_2

* gate drivers, array and vin_ctrl decoupling of the analog core
xstage bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 vin vin_ctrl 0 vout power_stage

.control
set num_threads=1
save i(vhold) v(vin_ctrl) v(xstage.gate0) v(xstage.gate1) v(xstage.gate2) v(xstage.gate3)
+ v(xstage.gate4) v(xstage.gate5) v(xstage.gate6) v(xstage.gate7)
tran 0.1n 600n 0 2n

* full scale and leakage, every unit off before 200 ns and on from 200 ns to 400 ns
meas tran leak avg i(vhold) from=150n to=199n
meas tran full avg i(vhold) from=350n to=399n

* gate edges, 10% to 90% of the driver supply
meas tran vdrive find v(vin_ctrl) at=150n
let low = 0.1 * vdrive
let high = 0.9 * vdrive
meas tran on0 trig v(xstage.gate0) val=$&high fall=1 targ v(xstage.gate0) val=$&low fall=1
meas tran off0 trig v(xstage.gate0) val=$&low rise=1 targ v(xstage.gate0) val=$&high rise=1
meas tran on1 trig v(xstage.gate1) val=$&high fall=1 targ v(xstage.gate1) val=$&low fall=1
meas tran off1 trig v(xstage.gate1) val=$&low rise=1 targ v(xstage.gate1) val=$&high rise=1
meas tran on2 trig v(xstage.gate2) val=$&high fall=1 targ v(xstage.gate2) val=$&low fall=1
meas tran off2 trig v(xstage.gate2) val=$&low rise=1 targ v(xstage.gate2) val=$&high rise=1
meas tran on3 trig v(xstage.gate3) val=$&high fall=1 targ v(xstage.gate3) val=$&low fall=1
meas tran off3 trig v(xstage.gate3) val=$&low rise=1 targ v(xstage.gate3) val=$&high rise=1
meas tran on4 trig v(xstage.gate4) val=$&high fall=1 targ v(xstage.gate4) val=$&low fall=1
meas tran off4 trig v(xstage.gate4) val=$&low rise=1 targ v(xstage.gate4) val=$&high rise=1
meas tran on5 trig v(xstage.gate5) val=$&high fall=1 targ v(xstage.gate5) val=$&low fall=1
meas tran off5 trig v(xstage.gate5) val=$&low rise=1 targ v(xstage.gate5) val=$&high rise=1
meas tran on6 trig v(xstage.gate6) val=$&high fall=1 targ v(xstage.gate6) val=$&low fall=1
meas tran off6 trig v(xstage.gate6) val=$&low rise=1 targ v(xstage.gate6) val=$&high rise=1
meas tran on7 trig v(xstage.gate7) val=$&high fall=1 targ v(xstage.gate7) val=$&low fall=1
meas tran off7 trig v(xstage.gate7) val=$&low rise=1 targ v(xstage.gate7) val=$&high rise=1

let full_scale_ma = full * 1e3
let leakage_ua = leak * 1e6
let lsb_ua = (full - leak) / 255 * 1e6
let edges = vector(16)
let edges[0] = on0
let edges[1] = off0
let edges[2] = on1
let edges[3] = off1
let edges[4] = on2
let edges[5] = off2
let edges[6] = on3
let edges[7] = off3
let edges[8] = on4
let edges[9] = off4
let edges[10] = on5
let edges[11] = off5
let edges[12] = on6
let edges[13] = off6
let edges[14] = on7
let edges[15] = off7
let gate_edge_ns = vecmax(edges) * 1e9
let gate7_on_ns = on7 * 1e9
let gate7_off_ns = off7 * 1e9
let gate6_on_ns = on6 * 1e9
let gate6_off_ns = off6 * 1e9
print full_scale_ma leakage_ua lsb_ua gate_edge_ns gate7_on_ns gate7_off_ns gate6_on_ns gate6_off_ns
rusage time
.endc

.end
