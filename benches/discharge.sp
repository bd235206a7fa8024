* lovdropreg discharge sink: on and off current, turn-on and turn-off delay, current against VOUT

* battery through 0.2 Ohm and 1 nH to vin_ctrl
vbat bat 0 {vdd}
rbat bat bat_l 0.2
lbat bat_l vin_ctrl 1n
vss vss 0 0

* en from a kit output buffer on vin_ctrl, as in the controller
* ven_hold is raised to vdd for the sweep, with the pulse at its start (0 V).
ven en_step 0 pwl(0 0 50n 0 51n {vdd} 120n {vdd} 121n 0)
ven_hold en_src en_step 0
ren en_src en_in 1k
xenbuf en_in vss vss vin_ctrl vin_ctrl en sky130_fd_sc_hd__buf_2

* cell supply through its own ammeter
vcell_meas vin_ctrl cell_vdd 0
xsink en vout cell_vdd vss discharge

* output pin held by a source behind 10 mOhm
vpin vout vout_board 0
vhold hold 0 0.9
rhold hold vout_board 0.01

.csparam vhalf={vdd/2}
.csparam fbb={fbb}
.csparam vdd_set={vdd}

.control
set num_threads=1
if fbb <> 0
  echo "discharge: forward body bias is not built, so this bench runs only with fbb 0"
  quit
end
save i(vpin) i(vcell_meas) v(en)

* on, off and the delays
tran 0.05n 170n 0 0.05n
let sink = -i(vpin)
meas tran sink_off avg sink from=20n to=48n
meas tran cell_off avg i(vcell_meas) from=20n to=48n
meas tran sink_on avg sink from=100n to=118n
meas tran en_rise when v(en)=vhalf rise=1
meas tran en_fall when v(en)=vhalf fall=1
let on_level = 0.9 * sink_on
let off_level = 0.1 * sink_on
meas tran sink_up when sink=on_level rise=1
meas tran sink_down when sink=off_level fall=1
let sink_ma = sink_on * 1e3
let leakage_na = sink_off * 1e9
let supply_leakage_na = cell_off * 1e9
let delay_on_ns = (sink_up - en_rise) * 1e9
let delay_off_ns = (sink_down - en_fall) * 1e9
print sink_ma leakage_na supply_leakage_na delay_on_ns delay_off_ns

* current against VOUT with en high, for the model
alter ven_hold dc = $&vdd_set
dc vhold 0 0.945 0.005
let sink_ma_at_vout = -i(vpin) * 1e3
wrdata sink_curve.txt sink_ma_at_vout
let sink_ma_vout_half = -i(vpin)[90] * 1e3
print sink_ma_vout_half
rusage totalcputime
.endc

.end
