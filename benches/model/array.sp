* lovdropreg switch array currents for the model: every code at 0.9 V, and against VOUT and VIN

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and output held, the output's source as ammeter
* The second supply value sits on a node of its own, for the control section.
vvin vin 0 {vdd}
vsecond second 0 {vdd+0.05}
vvout vout 0 0.9

* Gates at the rails from the code on vcode: 0 V for an on group, VIN for an off one.
* The code is rounded first, so that a sweep point never lands between two codes.
vcode code 0 0
bgate0 gate0 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 1) - 2 * floor((floor(v(code) + 0.5)) / 2)))
bgate1 gate1 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4)))
bgate2 gate2 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8)))
bgate3 gate3 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16)))
bgate4 gate4 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32)))
bgate5 gate5 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64)))
bgate6 gate6 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 64) - 2 * floor((floor(v(code) + 0.5)) / 128)))
bgate7 gate7 0 v = v(vin) * (1 - (floor((floor(v(code) + 0.5)) / 128) - 2 * floor((floor(v(code) + 0.5)) / 256)))

xarray gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 vin vout switch_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* every code at VOUT 0.9 V
dc vcode 0 255 1
wrdata array_codes.txt i(vvout)

* against VOUT at codes 0, 128 and 255 (128 checks the model's scaling)
alter vcode dc = 0
dc vvout 0 0.945 0.0225
wrdata array_vout_0.txt i(vvout)
alter vcode dc = 128
dc vvout 0 0.945 0.0225
wrdata array_vout_128.txt i(vvout)
alter vcode dc = 255
dc vvout 0 0.945 0.0225
wrdata array_vout_255.txt i(vvout)

* second supply at full code
let vin_second = v(second)[0]
print vin_second
alter vvin dc = $&vin_second
dc vvout 0 0.945 0.0225
wrdata array_vin_255.txt i(vvout) v(vin)
rusage totalcputime
.endc

.end
