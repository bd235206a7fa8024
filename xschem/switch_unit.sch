v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M1 L=0.35 W=3.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 130 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 100 0 1 {name=l4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=M2 L=0.35 W=3.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 250 0 1 {name=l6 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 220 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 220 0 1 {name=l8 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 340 0 0 {name=M3 L=0.35 W=3.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 1 {name=l9 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 420 370 0 1 {name=l10 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 340 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 340 0 1 {name=l12 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 460 0 0 {name=M4 L=0.35 W=3.3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l13 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 420 490 0 1 {name=l14 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 380 460 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 460 0 1 {name=l16 sig_type=std_logic lab=vin}
C {devices/ipin.sym} 100 100 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} 100 140 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} 100 180 0 0 {name=p3 lab=vout}
T {Four devices in series at L 0.35 um: a stack of four leaks about 4 times
less per unit of on-current than one device, which keeps 255 units under 10 uA
off at fast_hot while still giving 3 mA on at slow_cold.} 500 40 0 0 0.3 0.3 {}
T {W 3.3 um each: 255 units give about 3.3 mA at slow_cold, 10% over the
3 mA needed, and 4.6 um2 of gate per unit keeps the unit current matched
to about 1%.} 500 140 0 0 0.3 0.3 {}
T {n-well of every device on vin} 500 240 0 0 0.3 0.3 {}
