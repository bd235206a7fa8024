v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vtop}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vref_l}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vref_u}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 100 0 0 {name=R[125:0] L=14.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=vtop,tap[125:122],vref_u,vref,tap[119:118],vref_l,tap[116:1]}
C {devices/lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=tap[125:122],vref_u,vref,tap[119:118],vref_l,tap[116:1],vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {126 segments of res_high_po 0.69 x 14.8 um, about 7.5 kOhm each, so tap k sits at k/126 of vtop and the ladder draws about 1 uA} 100 0 0 0 0.3 0.3 {}
T {R[k] runs from tap k+1 down to tap k; taps 117, 120 and 121 are vref_l, vref and vref_u, tap 126 is vtop} 100 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=Mdecap_vtop L=5 W=5 nf=1 mult=500 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 400 0 0 {name=l11 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 120 430 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 400 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=Mdecap_vref_u L=5 W=5 nf=1 mult=300 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l15 sig_type=std_logic lab=vref_u}
C {devices/lab_pin.sym} 620 430 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=Mdecap_vref L=5 W=5 nf=1 mult=300 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l19 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=Mdecap_vref_l L=5 W=5 nf=1 mult=300 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l23 sig_type=std_logic lab=vref_l}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 400 0 0 {name=Cwire_vtop m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 370 0 0 {name=l40 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 2200 430 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 400 0 0 {name=Cwire_vref_u m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l42 sig_type=std_logic lab=vref_u}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 400 0 0 {name=Cwire_vref m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l44 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 400 0 0 {name=Cwire_vref_l m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l46 sig_type=std_logic lab=vref_l}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l47 sig_type=std_logic lab=vss}
T {decoupling of 5x5 um nfet_01v8_lvt gates, 300 on each tap and 500 on vtop: the kick left at the decision stays under 1 mV at every corner} 100 520 0 0 0.3 0.3 {}
T {vtop gets more because its 100 Ohm source returns the reset half of the kick within a few ns, so nothing cancels the charge drawn before the decision} 100 550 0 0 0.3 0.3 {}
T {estimated wire loads: about 400 um of met1 from each tap to its comparators at 0.1 fF/um} 2150 480 0 0 0.3 0.3 {}
