* lovdropreg power stage: gate drivers, switch array, vin_ctrl decoupling

.subckt power_stage code0 code1 code2 code3 code4 code5 code6 code7 vin vin_ctrl vss vout

* gate drivers, copies per group follow the group's gate load
* Groups 4 and 5 carry one copy more than one per 16 units. The copies were sized
* when every gate line of the drawn array crossed all 16 rows, and they are kept on
* the shortened lines, where the slowest edge stays within 8 ns at the crossings.
xdrv0 code0 gate0 vin_ctrl vss gate_driver
xdrv1 code1 gate1 vin_ctrl vss gate_driver
xdrv2 code2 gate2 vin_ctrl vss gate_driver
xdrv3 code3 gate3 vin_ctrl vss gate_driver
xdrv4a code4 gate4 vin_ctrl vss gate_driver
xdrv4b code4 gate4 vin_ctrl vss gate_driver
xdrv5a code5 gate5 vin_ctrl vss gate_driver
xdrv5b code5 gate5 vin_ctrl vss gate_driver
xdrv5c code5 gate5 vin_ctrl vss gate_driver
xdrv6a code6 gate6 vin_ctrl vss gate_driver
xdrv6b code6 gate6 vin_ctrl vss gate_driver
xdrv6c code6 gate6 vin_ctrl vss gate_driver
xdrv6d code6 gate6 vin_ctrl vss gate_driver
xdrv7a code7 gate7 vin_ctrl vss gate_driver
xdrv7b code7 gate7 vin_ctrl vss gate_driver
xdrv7c code7 gate7 vin_ctrl vss gate_driver
xdrv7d code7 gate7 vin_ctrl vss gate_driver
xdrv7e code7 gate7 vin_ctrl vss gate_driver
xdrv7f code7 gate7 vin_ctrl vss gate_driver
xdrv7g code7 gate7 vin_ctrl vss gate_driver
xdrv7h code7 gate7 vin_ctrl vss gate_driver

* switch array
xarray gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 vin vout switch_array

* vin_ctrl decoupling
* Every device is short fingers of 5 um by 2 um. A long channel puts hundreds of ohms in
* series at these edges, which the quasi-static model does not show, and the first cut's
* W = L = 20 um devices were worth about 1 pF above 1 GHz (note on the vin_ctrl decoupling).
* 9.4 pF of thin-oxide gate holds vin_ctrl through the drivers' edges
xdecap vss vin_ctrl vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=6 m=6

* Damping branch, 94 pF through 5 Ohm of poly. The supply's 1 nH and the 9.4 pF
* alone would ring after every clock edge with a Q near 50.
xdamp_res vin_ctrl damp sky130_fd_pr__res_generic_po w=10 l=1
xdamp_cap vss damp vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=60 m=60

.ends power_stage
