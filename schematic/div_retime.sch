v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nclock_bar_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clock_bar}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: light load on the divider clock} -60 50 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=Nclock_bar_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=clock_bar}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {1 fin: same} 260 50 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=Nclock_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=clock}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=clock_bar}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {1 fin: four gates to drive} 580 50 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=Nclock_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=clock}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clock_bar}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {1 fin: same} 900 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 260 0 0 {name=Ninput_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=data_bar}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=d}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {1 fin: keeps the load on the divider's last stage small} -60 310 0 0 0.2 0.2 {}
C {nfet.sym} 320 260 0 0 {name=Ninput_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=data_bar}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=d}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vss}
T {1 fin: same} 260 310 0 0 0.2 0.2 {}
C {nfet.sym} 640 260 0 0 {name=Nmaster_pass_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=master}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=clock}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=data_bar}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {1 fin: master open while clk is high} 580 310 0 0 0.2 0.2 {}
C {pfet.sym} 960 260 0 0 {name=Nmaster_pass_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=master}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=clock_bar}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=data_bar}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=vdd}
T {1 fin: same} 900 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=Nmaster_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=master_bar}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=master}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {1 fin: drives the slave gate and the keeper} -60 570 0 0 0.2 0.2 {}
C {nfet.sym} 320 520 0 0 {name=Nmaster_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=master_bar}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=master}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=vss}
T {1 fin: same} 260 570 0 0 0.2 0.2 {}
C {pfet.sym} 640 520 0 0 {name=Nmaster_keep_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=master_keep_p}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=master_bar}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=vdd}
T {1 fin: clocked keeper, off while the pass gate is open} 580 570 0 0 0.2 0.2 {}
C {pfet.sym} 960 520 0 0 {name=Nmaster_keep_up_clock model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 490 0 1 {name=l45 lab=master}
C {lab_pin.sym} 940 520 0 0 {name=l46 lab=clock}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=master_keep_p}
C {lab_pin.sym} 980 520 0 1 {name=l48 lab=vdd}
T {1 fin: keeper on while clk is low} 900 570 0 0 0.2 0.2 {}
C {nfet.sym} 0 780 0 0 {name=Nmaster_keep_down_clock model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=master}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=clock_bar}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=master_keep_n}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {1 fin: same} -60 830 0 0 0.2 0.2 {}
C {nfet.sym} 320 780 0 0 {name=Nmaster_keep_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 750 0 1 {name=l53 lab=master_keep_n}
C {lab_pin.sym} 300 780 0 0 {name=l54 lab=master_bar}
C {lab_pin.sym} 340 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l56 lab=vss}
T {1 fin: same} 260 830 0 0 0.2 0.2 {}
C {nfet.sym} 640 780 0 0 {name=Nslave_pass_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 750 0 1 {name=l57 lab=slave}
C {lab_pin.sym} 620 780 0 0 {name=l58 lab=clock_bar}
C {lab_pin.sym} 660 810 0 1 {name=l59 lab=master_bar}
C {lab_pin.sym} 660 780 0 1 {name=l60 lab=vss}
T {1 fin: slave open while clk is low} 580 830 0 0 0.2 0.2 {}
C {pfet.sym} 960 780 0 0 {name=Nslave_pass_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 750 0 1 {name=l61 lab=slave}
C {lab_pin.sym} 940 780 0 0 {name=l62 lab=clock}
C {lab_pin.sym} 980 810 0 1 {name=l63 lab=master_bar}
C {lab_pin.sym} 980 780 0 1 {name=l64 lab=vdd}
T {1 fin: same} 900 830 0 0 0.2 0.2 {}
C {pfet.sym} 0 1040 0 0 {name=Nslave_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=slave_bar}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=slave}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
T {1 fin: drives the output stage and the keeper} -60 1090 0 0 0.2 0.2 {}
C {nfet.sym} 320 1040 0 0 {name=Nslave_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1010 0 1 {name=l69 lab=slave_bar}
C {lab_pin.sym} 300 1040 0 0 {name=l70 lab=slave}
C {lab_pin.sym} 340 1070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 340 1040 0 1 {name=l72 lab=vss}
T {1 fin: same} 260 1090 0 0 0.2 0.2 {}
C {pfet.sym} 640 1040 0 0 {name=Nslave_keep_up model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1010 0 1 {name=l73 lab=slave_keep_p}
C {lab_pin.sym} 620 1040 0 0 {name=l74 lab=slave_bar}
C {lab_pin.sym} 660 1070 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 660 1040 0 1 {name=l76 lab=vdd}
T {1 fin: clocked keeper, off while the pass gate is open} 580 1090 0 0 0.2 0.2 {}
C {pfet.sym} 960 1040 0 0 {name=Nslave_keep_up_clock model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 1010 0 1 {name=l77 lab=slave}
C {lab_pin.sym} 940 1040 0 0 {name=l78 lab=clock_bar}
C {lab_pin.sym} 980 1070 0 1 {name=l79 lab=slave_keep_p}
C {lab_pin.sym} 980 1040 0 1 {name=l80 lab=vdd}
T {1 fin: keeper on while clk is high} 900 1090 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=Nslave_keep_down_clock model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=slave}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=clock}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=slave_keep_n}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vss}
T {1 fin: same} -60 1350 0 0 0.2 0.2 {}
C {nfet.sym} 320 1300 0 0 {name=Nslave_keep_down model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1270 0 1 {name=l85 lab=slave_keep_n}
C {lab_pin.sym} 300 1300 0 0 {name=l86 lab=slave_bar}
C {lab_pin.sym} 340 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l88 lab=vss}
T {1 fin: same} 260 1350 0 0 0.2 0.2 {}
C {pfet.sym} 640 1300 0 0 {name=Nout_up model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 1270 0 1 {name=l89 lab=q}
C {lab_pin.sym} 620 1300 0 0 {name=l90 lab=slave_bar}
C {lab_pin.sym} 660 1330 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 660 1300 0 1 {name=l92 lab=vdd}
T {2 fins: drives fb, the receiver input and wire} 580 1350 0 0 0.2 0.2 {}
C {nfet.sym} 960 1300 0 0 {name=Nout_down model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1270 0 1 {name=l93 lab=q}
C {lab_pin.sym} 940 1300 0 0 {name=l94 lab=slave_bar}
C {lab_pin.sym} 980 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 980 1300 0 1 {name=l96 lab=vss}
T {2 fins: same} 900 1350 0 0 0.2 0.2 {}
C {capa.sym} 0 1620 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1590 0 1 {name=l97 lab=clock_bar}
C {lab_pin.sym} 0 1650 0 1 {name=l98 lab=vss}
C {capa.sym} 160 1620 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 160 1590 0 1 {name=l99 lab=clock}
C {lab_pin.sym} 160 1650 0 1 {name=l100 lab=vss}
C {capa.sym} 320 1620 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 320 1590 0 1 {name=l101 lab=data_bar}
C {lab_pin.sym} 320 1650 0 1 {name=l102 lab=vss}
C {capa.sym} 480 1620 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 480 1590 0 1 {name=l103 lab=master}
C {lab_pin.sym} 480 1650 0 1 {name=l104 lab=vss}
C {capa.sym} 640 1620 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 640 1590 0 1 {name=l105 lab=master_bar}
C {lab_pin.sym} 640 1650 0 1 {name=l106 lab=vss}
C {capa.sym} 800 1620 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 800 1590 0 1 {name=l107 lab=master_keep_p}
C {lab_pin.sym} 800 1650 0 1 {name=l108 lab=vss}
C {capa.sym} 960 1620 0 0 {name=Cw7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 960 1590 0 1 {name=l109 lab=master_keep_n}
C {lab_pin.sym} 960 1650 0 1 {name=l110 lab=vss}
C {capa.sym} 1120 1620 0 0 {name=Cw8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1120 1590 0 1 {name=l111 lab=slave}
C {lab_pin.sym} 1120 1650 0 1 {name=l112 lab=vss}
C {capa.sym} 1280 1620 0 0 {name=Cw9 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1280 1590 0 1 {name=l113 lab=slave_bar}
C {lab_pin.sym} 1280 1650 0 1 {name=l114 lab=vss}
C {capa.sym} 1440 1620 0 0 {name=Cw10 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1440 1590 0 1 {name=l115 lab=slave_keep_p}
C {lab_pin.sym} 1440 1650 0 1 {name=l116 lab=vss}
C {capa.sym} 1600 1620 0 0 {name=Cw11 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1600 1590 0 1 {name=l117 lab=slave_keep_n}
C {lab_pin.sym} 1600 1650 0 1 {name=l118 lab=vss}
