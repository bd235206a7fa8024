v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vtop dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vref dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vref_l dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vref_u dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vtop} 5 -56 0 0 0.2 0.2 {}
T {vref_u} 75 -46 0 1 0.2 0.2 {}
T {vref} 75 -6 0 1 0.2 0.2 {}
T {vref_l} 75 34 0 1 0.2 0.2 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -70 -6 0 0 0.25 0.25 {}
T {@name} 85 -76 0 0 0.2 0.2 {}
