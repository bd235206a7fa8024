* board around the regulator: battery, reference top, clock, output capacitor

* battery through 0.2 Ohm and 1 nH to the board, where vin and vin_ctrl are joined
vbat bat 0 {vdd}
rbat bat bat_l 0.2
lbat bat_l vin 1n

* ammeter for the controller, comparator and driver supply
vctrl_meas vin vin_ctrl 0

* reference top from the chip, through its source resistance (rtop, 1 kOhm at most in
* the datasheet)
.param rtop=100
vtop_src top_src 0 {vtop}
rtop top_src vtop {rtop}

* clock through a kit clock buffer
* The buffer stands for the chip's clock tree, so it has a supply of its own and
* neither the quiescent current nor the efficiency counts it.
vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
vclk_supply clk_supply_src 0 {vdd}
rclk_supply clk_supply_src clk_supply 1
xclkbuf clk_src vss vss clk_supply clk_supply clk sky130_fd_sc_hd__clkbuf_4

* output capacitor, 100 nF with 20 mOhm ESR, off chip
resr vout cout_top 0.02
cout cout_top 0 100n

vss vss 0 0
