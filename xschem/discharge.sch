v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 0 1 {name=l2 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 420 250 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 220 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 130 0 1 {name=l10 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 680 100 0 0 {name=l11 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 720 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 220 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 720 220 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l17 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 220 0 0 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 100 100 0 0 {name=p1 lab=en}
C {devices/iopin.sym} 100 140 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} 100 180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 220 0 0 {name=p4 lab=vss}
T {One small inverter is all that en drives, so the controller's buf_2
sees about 2 fF.} 300 300 0 0 0.3 0.3 {}
T {Pfet W 4 um and nfet W 2 um: the sink gate is about 0.1 pF, and the sink
reaches 90% of its current within about 2 ns of en at slow_cold.} 620 300 0 0 0.3 0.3 {}
T {L 0.5 um, so the current moves less over the corners than at 0.15 um:
1.4 mA at tt and 2.2 mA at fast_hot against 1.0 mA at slow_cold, where
L 0.15 um would give 1.8 and 3.4 times as much. W 20 um in four fingers
gives 1 mA at slow_cold with VOUT at 0.9 V.} 900 300 0 0 0.3 0.3 {}
T {Standard-Vt devices throughout, so the cell leaks little while en is low.} 300 20 0 0 0.3 0.3 {}
