* lovdropreg analog core: ladder, comparators, power stage and discharge sink

.include power_stage.spice

.subckt ldo_analog vin vin_ctrl vss vout vtop clk code0 code1 code2 code3 code4 code5 code6 code7 sink
+ below under over upper

* reference taps
xladder vtop vref vref_l vref_u vss ref_ladder

* comparators
* main and low compare the taps against vout; high and upper compare vout against
* vtop (VREF_H) and vref_u
xmain clk vref vout below vin_ctrl vss sa_comparator
xlow clk vref_l vout under vin_ctrl vss sa_comparator
xhigh clk vout vtop over vin_ctrl vss sa_comparator
xupper clk vout vref_u upper vin_ctrl vss sa_comparator

* gate drivers, switch array and vin_ctrl decoupling
xstage code0 code1 code2 code3 code4 code5 code6 code7 vin vin_ctrl vss vout power_stage

* discharge sink, on while the controller holds sink high
xsink sink vout vin_ctrl vss discharge

.ends ldo_analog
