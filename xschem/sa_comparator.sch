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
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M1 L=1 W=48 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 0 {name=l1 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 80 900 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 930 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 900 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M2 L=1 W=48 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l5 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 480 900 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 930 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 900 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M0 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l11 sig_type=std_logic lab=cut1}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=Mcut_p L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l13 sig_type=std_logic lab=cut1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l14 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l15 sig_type=std_logic lab=cut2}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=Mcut_n L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l17 sig_type=std_logic lab=cut2}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l18 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 700 0 0 {name=Mpre_p L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 670 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 700 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 730 0 0 {name=l23 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} -180 700 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=Mpre_n L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l26 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 730 0 0 {name=l27 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 820 700 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {preamplifier} -250 600 0 0 0.3 0.3 {}
T {input pair: nfet_01v8 matches better than the lvt device (3.4 against 5.5 mV um)} -50 980 0 0 0.3 0.3 {}
T {cut pair: opens the tail once set_n or reset_n falls, so the pair stays near the threshold} 380 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=Min_p L=0.5 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l30 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 120 230 0 0 {name=l31 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 120 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=Min_n L=0.5 W=6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=l35 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 520 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 400 0 0 {name=M5 L=0.8 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l37 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 80 400 0 0 {name=l38 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 120 430 0 0 {name=l39 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 120 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M6 L=0.8 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l41 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 480 400 0 0 {name=l42 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 520 430 0 0 {name=l43 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 520 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=M3 L=1 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l45 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 80 600 0 0 {name=l46 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 120 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M4 L=1 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l49 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 480 600 0 0 {name=l50 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 520 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 450 0 0 {name=Mrst_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 420 0 0 {name=l53 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} -220 450 0 0 {name=l54 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -180 480 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 450 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=Mrst_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l57 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 780 450 0 0 {name=l58 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 820 480 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=Mclk_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l62 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 130 0 0 {name=l63 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -180 100 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=Mclk_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 220 0 0 {name=l65 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} -220 250 0 0 {name=l66 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 280 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 250 0 0 {name=l68 sig_type=std_logic lab=vss}
T {latch} -250 0 0 0 0.3 0.3 {}
T {L of 0.8 and 1 um keeps the regeneration slow enough for 0.5 ns and 10 ns time steps} 650 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mset_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l70 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l71 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=Mset_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l73 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l74 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=Mreset_p L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l78 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l79 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mreset_n L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l81 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l82 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {set and reset} 1150 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l86 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l90 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l91 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l94 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l95 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l97 sig_type=std_logic lab=set_mid}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l98 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l102 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l103 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l106 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l107 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l109 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l110 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l111 sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l113 sig_type=std_logic lab=reset_mid}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l114 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l116 sig_type=std_logic lab=vss}
T {SR latch} 1150 620 0 0 0.3 0.3 {}
C {devices/capa.sym} 2400 600 0 0 {name=Cwire_pre_p m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l117 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2520 600 0 0 {name=Cwire_pre_n m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l119 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2640 600 0 0 {name=Cwire_tail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2640 570 0 0 {name=l121 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2640 630 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2760 600 0 0 {name=Cwire_lp m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l123 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2880 600 0 0 {name=Cwire_ln m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2880 570 0 0 {name=l125 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2880 630 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3000 600 0 0 {name=Cwire_out m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l127 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3120 600 0 0 {name=Cwire_outb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3120 570 0 0 {name=l129 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 3120 630 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire loads: 10 to 20 um of met1 per net at 0.1 fF/um} 2350 700 0 0 0.3 0.3 {}
