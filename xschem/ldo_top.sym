v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path ldo_top.sym]]/../spice/ldo_top.spice])"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 4 -40 -180 -40 -160 {}
L 4 40 -180 40 -160 {}
L 4 0 160 0 180 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
B 5 -42.5 -182.5 -37.5 -177.5 {name=vin dir=inout}
B 5 37.5 -182.5 42.5 -177.5 {name=vin_ctrl dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=vout dir=inout}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vtop dir=inout}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=clk dir=in}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rst_n dir=in}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=test_en dir=in}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=test_code0 dir=in}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=test_code1 dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=test_code2 dir=in}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=test_code3 dir=in}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=test_code4 dir=in}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=test_code5 dir=in}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=test_code6 dir=in}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=test_code7 dir=in}
B 5 117.5 37.5 122.5 42.5 {name=test_cmp dir=out}
T {vtop} -95 -126 0 0 0.2 0.2 {}
T {clk} -95 -106 0 0 0.2 0.2 {}
T {rst_n} -95 -86 0 0 0.2 0.2 {}
T {test_en} -95 -66 0 0 0.2 0.2 {}
T {test_code0} -95 -46 0 0 0.2 0.2 {}
T {test_code1} -95 -26 0 0 0.2 0.2 {}
T {test_code2} -95 -6 0 0 0.2 0.2 {}
T {test_code3} -95 14 0 0 0.2 0.2 {}
T {test_code4} -95 34 0 0 0.2 0.2 {}
T {test_code5} -95 54 0 0 0.2 0.2 {}
T {test_code6} -95 74 0 0 0.2 0.2 {}
T {test_code7} -95 94 0 0 0.2 0.2 {}
T {vin} -35 -156 0 0 0.2 0.2 {}
T {vin_ctrl} 45 -156 0 0 0.2 0.2 {}
T {vss} 5 144 0 0 0.2 0.2 {}
T {vout} 95 -46 0 1 0.2 0.2 {}
T {test_cmp} 95 34 0 1 0.2 0.2 {}
T {@symname} -30 -146 0 0 0.25 0.25 {}
T {@name} 105 -176 0 0 0.2 0.2 {}
