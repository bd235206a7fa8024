* two units, a shorted dummy and the couplings of a small extraction
.subckt switch_array gate0 gate1 vin vout
X0 vin vin vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.48 pd=3.59 as=574.2 ps=4.308k w=3.3 l=0.35
X1 vout gate0 net_1 vin sky130_fd_pr__pfet_01v8_lvt ad=0.957 pd=7.18 as=0.3465 ps=3.51 w=3.3 l=0.35
X2 net_1 gate0 vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.3465 pd=3.51 as=0.957 ps=7.18
+ w=3.3 l=0.35
X3 vout gate1 vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.957 pd=7.18 as=0.957 ps=7.18 w=3.3 l=0.35
C0 gate0 gate1 4.0e-15
C1 net_1 vout 9e-17
C2 net_1 gate1 0.11f
C3 gate1 vin 2e-15
Rsubstrate untied_substrate 0 1m
.ends switch_array
