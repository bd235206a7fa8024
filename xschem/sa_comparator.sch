v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 700 0 0 {name=M1 L=1 W=64 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l7 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 700 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 730 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 700 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=M2 L=1 W=64 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l11 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 700 0 0 {name=l12 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 730 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 700 0 0 {name=l14 sig_type=std_logic lab=vss}
T {input pair 64/1 in two fingers: 64 um2 each for 0.68 mV of threshold sigma, the fingers share the drain to halve the x node junction} -50 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M0 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l15 sig_type=std_logic lab=cut2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l16 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 930 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tail 1.5/0.15: the weakest switch that still decides within 10 ns at slow_cold with 1 mV on the larger pair} 380 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 450 0 0 {name=M3 L=0.35 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 420 0 0 {name=l19 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 80 450 0 0 {name=l20 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 480 0 0 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 120 450 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 450 0 0 {name=M4 L=0.35 W=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 0 {name=l23 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 480 450 0 0 {name=l24 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 520 480 0 0 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 520 450 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M5 L=0.35 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l28 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 230 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 120 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M6 L=0.35 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l32 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 520 230 0 0 {name=l33 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 520 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {nmos latch 10/0.35: 2.9 mV of threshold sigma, about a quarter of it reaches the input; larger devices load dp and dn and raise that share} 650 450 0 0 0.3 0.3 {}
T {pmos latch 8/0.35: 6.5 mV of threshold sigma, 0.2 mV at the input} 650 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 200 0 0 {name=l36 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 230 0 0 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -180 200 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l40 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 230 0 0 {name=l41 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 550 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 520 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 550 0 0 {name=l44 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 580 0 0 {name=l45 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -180 550 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 550 0 0 {name=l48 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 580 0 0 {name=l49 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 820 550 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {precharge 1/0.15: the pair's channel charge must be returned within the 50 ns reset at slow_cold, and minimum devices let a 0.9 V input step during reset set the latch} -250 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mbp0 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l53 sig_type=std_logic lab=dp_buf}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=Mbn0 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l55 sig_type=std_logic lab=dp_buf}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l56 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=Mbp1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l60 sig_type=std_logic lab=dp_buf}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l61 sig_type=std_logic lab=dp_n}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l63 sig_type=std_logic lab=dp_n}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l64 sig_type=std_logic lab=dp_buf}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=Mbp2 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l68 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l69 sig_type=std_logic lab=dn_buf}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Mbn2 L=0.5 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l71 sig_type=std_logic lab=dn_buf}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l72 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mbp3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l76 sig_type=std_logic lab=dn_buf}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l77 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=Mbn3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l79 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l80 sig_type=std_logic lab=dn_buf}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {two inverters before the SR latch: its input capacitance depends on the state it holds, and on dp and dn directly that gave a few mV of hysteresis} 1150 -520 0 0 0.3 0.3 {}
T {first inverters skewed high (pfet 1/0.15 over nfet 0.42/0.5) to switch as soon as dp or dn leaves vdd, second ones minimum} 1150 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l84 sig_type=std_logic lab=dp_n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l88 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l91 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l92 sig_type=std_logic lab=dp_n}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l93 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l95 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l96 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l100 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l101 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l104 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l105 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l107 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l108 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l109 sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l111 sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l112 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l114 sig_type=std_logic lab=vss}
T {SR latch: minimum devices, it drives one buf_1 input} 1150 620 0 0 0.3 0.3 {}
C {devices/capa.sym} 2400 600 0 0 {name=Cwire_xp m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l115 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2520 600 0 0 {name=Cwire_xn m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l117 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2640 600 0 0 {name=Cwire_dp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2640 570 0 0 {name=l119 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2640 630 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2760 600 0 0 {name=Cwire_dn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l121 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2880 600 0 0 {name=Cwire_tail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l123 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3000 600 0 0 {name=Cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3120 600 0 0 {name=Cwire_outb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3120 570 0 0 {name=l127 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3120 630 0 0 {name=l128 sig_type=std_logic lab=vss}
T {estimated wire loads: 10 to 20 um of met1 per net at 0.1 fF/um} 2350 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=Mcut_p L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l200 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l201 sig_type=std_logic lab=dp_n}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l202 sig_type=std_logic lab=cut1}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mcut_n L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l204 sig_type=std_logic lab=cut1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l205 sig_type=std_logic lab=dn_n}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l206 sig_type=std_logic lab=cut2}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l207 sig_type=std_logic lab=vss}
T {cut pair 8/0.15: the tail opens once dp_n or dn_n falls, so the input pair stops at its decision overdrive instead of reaching full inversion, which roughly halves the supply current} 380 1150 0 0 0.3 0.3 {}
