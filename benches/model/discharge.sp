* lovdropreg discharge sink current against VOUT for the model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and output held, the output's source as ammeter, the sink turned on
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvout vout 0 0
vss vss 0 0

xsink en vout vdd vss discharge

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* the points of the array's VOUT sweeps; the sink draws from vout, so the source delivers it
dc vvout 0 0.945 0.0225
let i_sink = -i(vvout)
wrdata discharge_vout.txt i_sink
rusage totalcputime
.endc

.end
