.subckt switch_array gate0 vin vout
X1 vout gate0 vin sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35
.ends switch_array
