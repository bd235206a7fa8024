v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {en} -75 -6 0 0 0.2 0.2 {}
T {vout} 75 -6 0 1 0.2 0.2 {}
T {vdd} 5 -36 0 0 0.2 0.2 {}
T {vss} 5 24 0 0 0.2 0.2 {}
T {@symname} -40 -24 0 0 0.25 0.25 {}
T {@name} 85 -56 0 0 0.2 0.2 {}
