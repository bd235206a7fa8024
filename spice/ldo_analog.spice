* lovdropreg analog core: ladder, comparators and the power stage

.include power_stage.spice

.subckt ldo_analog vin vin_ctrl vss vout vtop clk code0 code1 code2 code3 code4 code5 code6 code7 below under over

* reference taps
xladder vtop vref vref_l vss ref_ladder

* comparators
* main and low compare the taps against vout; high compares vout against vtop, which is also VREF_H
xmain clk vref vout below vin_ctrl vss sa_comparator
xlow clk vref_l vout under vin_ctrl vss sa_comparator
xhigh clk vout vtop over vin_ctrl vss sa_comparator

* gate drivers, switch array and vin_ctrl decoupling
xstage code0 code1 code2 code3 code4 code5 code6 code7 sink vin vin_ctrl vss vout power_stage

.ends ldo_analog
