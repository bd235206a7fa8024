v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vtop}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vref_l}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R1 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 70 0 0 {name=l5 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 100 130 0 0 {name=l6 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 100 0 0 {name=R2 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 70 0 0 {name=l8 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 260 130 0 0 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 240 100 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 100 0 0 {name=R3 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 70 0 0 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 130 0 0 {name=l12 sig_type=std_logic lab=vref_l}
C {devices/lab_pin.sym} 400 100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 100 0 0 {name=R4 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 70 0 0 {name=l14 sig_type=std_logic lab=vref_l}
C {devices/lab_pin.sym} 580 130 0 0 {name=l15 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 560 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 100 0 0 {name=R5 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 70 0 0 {name=l17 sig_type=std_logic lab=bot1}
C {devices/lab_pin.sym} 740 130 0 0 {name=l18 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 720 100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 0 {name=R6 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l20 sig_type=std_logic lab=bot2}
C {devices/lab_pin.sym} 900 130 0 0 {name=l21 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 880 100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 100 0 0 {name=R7 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l23 sig_type=std_logic lab=bot3}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l24 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 100 0 0 {name=R8 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l26 sig_type=std_logic lab=bot4}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l27 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 100 0 0 {name=R9 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l29 sig_type=std_logic lab=bot5}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l30 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 100 0 0 {name=R10 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 70 0 0 {name=l32 sig_type=std_logic lab=bot6}
C {devices/lab_pin.sym} 1540 130 0 0 {name=l33 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 100 0 0 {name=R11 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l35 sig_type=std_logic lab=bot7}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l36 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 100 0 0 {name=R12 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 70 0 0 {name=l38 sig_type=std_logic lab=bot8}
C {devices/lab_pin.sym} 1860 130 0 0 {name=l39 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 100 0 0 {name=R13 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l41 sig_type=std_logic lab=bot9}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l42 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 100 0 0 {name=R14 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 70 0 0 {name=l44 sig_type=std_logic lab=bot10}
C {devices/lab_pin.sym} 2180 130 0 0 {name=l45 sig_type=std_logic lab=bot11}
C {devices/lab_pin.sym} 2160 100 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=R15 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l47 sig_type=std_logic lab=bot11}
C {devices/lab_pin.sym} 100 330 0 0 {name=l48 sig_type=std_logic lab=bot12}
C {devices/lab_pin.sym} 80 300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 300 0 0 {name=R16 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l50 sig_type=std_logic lab=bot12}
C {devices/lab_pin.sym} 260 330 0 0 {name=l51 sig_type=std_logic lab=bot13}
C {devices/lab_pin.sym} 240 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 300 0 0 {name=R17 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l53 sig_type=std_logic lab=bot13}
C {devices/lab_pin.sym} 420 330 0 0 {name=l54 sig_type=std_logic lab=bot14}
C {devices/lab_pin.sym} 400 300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 300 0 0 {name=R18 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 270 0 0 {name=l56 sig_type=std_logic lab=bot14}
C {devices/lab_pin.sym} 580 330 0 0 {name=l57 sig_type=std_logic lab=bot15}
C {devices/lab_pin.sym} 560 300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 300 0 0 {name=R19 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l59 sig_type=std_logic lab=bot15}
C {devices/lab_pin.sym} 740 330 0 0 {name=l60 sig_type=std_logic lab=bot16}
C {devices/lab_pin.sym} 720 300 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=R20 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l62 sig_type=std_logic lab=bot16}
C {devices/lab_pin.sym} 900 330 0 0 {name=l63 sig_type=std_logic lab=bot17}
C {devices/lab_pin.sym} 880 300 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 300 0 0 {name=R21 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l65 sig_type=std_logic lab=bot17}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l66 sig_type=std_logic lab=bot18}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 300 0 0 {name=R22 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l68 sig_type=std_logic lab=bot18}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l69 sig_type=std_logic lab=bot19}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 300 0 0 {name=R23 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l71 sig_type=std_logic lab=bot19}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l72 sig_type=std_logic lab=bot20}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 300 0 0 {name=R24 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l74 sig_type=std_logic lab=bot20}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l75 sig_type=std_logic lab=bot21}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 300 0 0 {name=R25 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l77 sig_type=std_logic lab=bot21}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l78 sig_type=std_logic lab=bot22}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 300 0 0 {name=R26 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 270 0 0 {name=l80 sig_type=std_logic lab=bot22}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l81 sig_type=std_logic lab=bot23}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 300 0 0 {name=R27 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l83 sig_type=std_logic lab=bot23}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l84 sig_type=std_logic lab=bot24}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 300 0 0 {name=R28 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l86 sig_type=std_logic lab=bot24}
C {devices/lab_pin.sym} 2180 330 0 0 {name=l87 sig_type=std_logic lab=bot25}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 500 0 0 {name=R29 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 470 0 0 {name=l89 sig_type=std_logic lab=bot25}
C {devices/lab_pin.sym} 100 530 0 0 {name=l90 sig_type=std_logic lab=bot26}
C {devices/lab_pin.sym} 80 500 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 500 0 0 {name=R30 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l92 sig_type=std_logic lab=bot26}
C {devices/lab_pin.sym} 260 530 0 0 {name=l93 sig_type=std_logic lab=bot27}
C {devices/lab_pin.sym} 240 500 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 500 0 0 {name=R31 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 470 0 0 {name=l95 sig_type=std_logic lab=bot27}
C {devices/lab_pin.sym} 420 530 0 0 {name=l96 sig_type=std_logic lab=bot28}
C {devices/lab_pin.sym} 400 500 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 500 0 0 {name=R32 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 470 0 0 {name=l98 sig_type=std_logic lab=bot28}
C {devices/lab_pin.sym} 580 530 0 0 {name=l99 sig_type=std_logic lab=bot29}
C {devices/lab_pin.sym} 560 500 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 500 0 0 {name=R33 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 470 0 0 {name=l101 sig_type=std_logic lab=bot29}
C {devices/lab_pin.sym} 740 530 0 0 {name=l102 sig_type=std_logic lab=bot30}
C {devices/lab_pin.sym} 720 500 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 500 0 0 {name=R34 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l104 sig_type=std_logic lab=bot30}
C {devices/lab_pin.sym} 900 530 0 0 {name=l105 sig_type=std_logic lab=bot31}
C {devices/lab_pin.sym} 880 500 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 500 0 0 {name=R35 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l107 sig_type=std_logic lab=bot31}
C {devices/lab_pin.sym} 1060 530 0 0 {name=l108 sig_type=std_logic lab=bot32}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 500 0 0 {name=R36 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l110 sig_type=std_logic lab=bot32}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l111 sig_type=std_logic lab=bot33}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 500 0 0 {name=R37 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 470 0 0 {name=l113 sig_type=std_logic lab=bot33}
C {devices/lab_pin.sym} 1380 530 0 0 {name=l114 sig_type=std_logic lab=bot34}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 500 0 0 {name=R38 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 470 0 0 {name=l116 sig_type=std_logic lab=bot34}
C {devices/lab_pin.sym} 1540 530 0 0 {name=l117 sig_type=std_logic lab=bot35}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 500 0 0 {name=R39 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l119 sig_type=std_logic lab=bot35}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l120 sig_type=std_logic lab=bot36}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1860 500 0 0 {name=R40 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 470 0 0 {name=l122 sig_type=std_logic lab=bot36}
C {devices/lab_pin.sym} 1860 530 0 0 {name=l123 sig_type=std_logic lab=bot37}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 500 0 0 {name=R41 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l125 sig_type=std_logic lab=bot37}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l126 sig_type=std_logic lab=bot38}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 500 0 0 {name=R42 L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 470 0 0 {name=l128 sig_type=std_logic lab=bot38}
C {devices/lab_pin.sym} 2180 530 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 500 0 0 {name=l130 sig_type=std_logic lab=vss}
T {segments: res_high_po 0.35 x 21.5 um, about 22.5 kOhm each, so 42 of them draw about 1 uA from 0.945 V} 100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 800 0 0 {name=Mdecap_vref L=5 W=5 nf=1 mult=220 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 800 0 0 {name=l132 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 120 830 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {decoupling, 220 x 5x5 um gate: each comparator input draws about 60 fC per evaluation,} 60 860 0 0 0.3 0.3 {}
T {so the kick stays under 1.5 mV and its residue at the decision under 1 mV} 60 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=Mdecap_vref_l L=5 W=5 nf=1 mult=220 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=l136 sig_type=std_logic lab=vref_l}
C {devices/lab_pin.sym} 620 830 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 sig_type=std_logic lab=vss}
T {decoupling, 220 x 5x5 um gate: each comparator input draws about 60 fC per evaluation,} 560 860 0 0 0.3 0.3 {}
T {so the kick stays under 1.5 mV and its residue at the decision under 1 mV} 560 880 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cwire_vref m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l139 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=Cwire_vref_l m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l141 sig_type=std_logic lab=vref_l}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l142 sig_type=std_logic lab=vss}
T {estimated wire loads: about 400 um of met1 from each tap to its comparators at 0.1 fF/um} 1150 880 0 0 0.3 0.3 {}
