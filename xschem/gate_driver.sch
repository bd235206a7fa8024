v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 250 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 100 100 0 0 {name=p1 lab=in}
C {devices/opin.sym} 100 140 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 100 180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 220 0 0 {name=p4 lab=vss}
T {No wire loads here: the cell is drawn, and its
wiring comes from the extraction. The gate line to the array is counted in switch_array.} 680 320 0 0 0.3 0.3 {}
T {Standard-Vt devices: the supply is at least 1.1 V, so they switch fast enough
and leak far less than lvt devices while idle.} 500 20 0 0 0.3 0.3 {}
T {Pfet W 3 um and nfet W 1 um: one copy switches the 64 gates of 16 units
within 8 ns at slow_cold, so a group gets one copy per 16 units. The drawn
gate lines add about 0.45 pF each, so groups 4 and 5 get one copy more.
The pfet is three times wider to keep the two edges close.} 500 160 0 0 0.3 0.3 {}
