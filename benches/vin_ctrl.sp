* lovdropreg vin_ctrl supply: impedance and supply transfer on chip, ringing after a code edge

.include ../spice/power_stage.spice

* battery through 0.2 Ohm and 1 nH to the board, where vin and vin_ctrl are joined
vbat bat 0 dc {vdd} ac 0
rbat bat bat_l 0.2
lbat bat_l vin 1n
vctrl_join vin vin_ctrl 0
vss vss 0 0

* 1 A into vin_ctrl, in the ac analysis alone
iprobe 0 vin_ctrl dc 0 ac 1

* code 127, then 128 at 20 ns and 127 again at 70 ns, from kit output buffers on vin_ctrl
* Every gate line switches at both edges, so these are the largest edges the drivers make.
vlow low_src 0 pwl(0 {vdd} 19.5n {vdd} 20.5n 0 69.5n 0 70.5n {vdd})
vhigh high_src 0 pwl(0 0 19.5n 0 20.5n {vdd} 69.5n {vdd} 70.5n 0)
rc0 low_src c0_in 1k
rc1 low_src c1_in 1k
rc2 low_src c2_in 1k
rc3 low_src c3_in 1k
rc4 low_src c4_in 1k
rc5 low_src c5_in 1k
rc6 low_src c6_in 1k
rc7 high_src c7_in 1k
xbuf0 c0_in vss vss vin_ctrl vin_ctrl code0 sky130_fd_sc_hd__buf_2
xbuf1 c1_in vss vss vin_ctrl vin_ctrl code1 sky130_fd_sc_hd__buf_2
xbuf2 c2_in vss vss vin_ctrl vin_ctrl code2 sky130_fd_sc_hd__buf_2
xbuf3 c3_in vss vss vin_ctrl vin_ctrl code3 sky130_fd_sc_hd__buf_2
xbuf4 c4_in vss vss vin_ctrl vin_ctrl code4 sky130_fd_sc_hd__buf_2
xbuf5 c5_in vss vss vin_ctrl vin_ctrl code5 sky130_fd_sc_hd__buf_2
xbuf6 c6_in vss vss vin_ctrl vin_ctrl code6 sky130_fd_sc_hd__buf_2
xbuf7 c7_in vss vss vin_ctrl vin_ctrl code7 sky130_fd_sc_hd__buf_2

* output pin held at 0.9 V by a source behind 10 mOhm
vpin vout vout_board 0
vhold hold 0 0.9
rhold hold vout_board 0.01

xstage code0 code1 code2 code3 code4 code5 code6 code7 vin vin_ctrl vss vout power_stage

.csparam fbb={fbb}

.control
set num_threads=1
if fbb <> 0
  echo "vin_ctrl: forward body bias is not built, so this bench runs only with fbb 0"
  quit
end

* impedance at code 127
ac dec 50 10meg 10g
let z = mag(v(vin_ctrl))
meas ac z_peak_ohm max z
meas ac f_peak max_at z
let f_peak_mhz = f_peak / 1e6
print z_peak_ohm f_peak_mhz

* transfer from the battery
alter iprobe acmag = 0
alter vbat acmag = 1
ac dec 50 10meg 10g
let h = mag(v(vin_ctrl))
meas ac transfer_peak max h
meas ac f_transfer max_at h
let f_transfer_mhz = f_transfer / 1e6
print transfer_peak f_transfer_mhz

* Ringing after each edge: the largest dip and rise, the peak-to-peak from 5 ns after
* the edge, and the time after the edge until vin_ctrl stays within 0.1 mV of its level
* over the last 5 ns ahead of the next edge.
tran 10p 120n 0 20p
meas tran base_rise avg v(vin_ctrl) from=10n to=19n
meas tran end_rise avg v(vin_ctrl) from=64n to=69n
meas tran low_rise min v(vin_ctrl) from=20n to=69n
meas tran pp_rise pp v(vin_ctrl) from=25n to=69n
let dev_rise = abs(v(vin_ctrl) - end_rise)
meas tran settle_rise when dev_rise=0.1m fall=last from=20n to=69n
meas tran base_fall avg v(vin_ctrl) from=60n to=69n
meas tran end_fall avg v(vin_ctrl) from=114n to=119n
meas tran low_fall min v(vin_ctrl) from=70n to=119n
meas tran pp_fall pp v(vin_ctrl) from=75n to=119n
let dev_fall = abs(v(vin_ctrl) - end_fall)
meas tran settle_fall when dev_fall=0.1m fall=last from=70n to=119n
let dip_up_mv = (base_rise - low_rise) * 1e3
let ring_up_mv = pp_rise * 1e3
let settle_up_ns = (settle_rise - 20n) * 1e9
let dip_down_mv = (base_fall - low_fall) * 1e3
let ring_down_mv = pp_fall * 1e3
let settle_down_ns = (settle_fall - 70n) * 1e9
print dip_up_mv ring_up_mv settle_up_ns dip_down_mv ring_down_mv settle_down_ns
rusage totalcputime accept
.endc

.end
