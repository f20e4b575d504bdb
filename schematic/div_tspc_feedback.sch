v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=far}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=near}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=odd}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=nd0}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=nd1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=nd2}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=nd3}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=clk}
C {iopin.sym} -400 20 0 0 {name=p9 lab=foot}
C {opin.sym} -400 60 0 0 {name=p10 lab=q}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p12 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nprecharge model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: restores y within the low phase} -60 50 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=Nfar model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=far}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=join}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {3 fins: up to four devices in series down to ground} 260 50 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=Nshort model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=nd2}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=join}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {3 fins: bypasses far for N = 6 and 7} 580 50 0 0 0.2 0.2 {}
C {nfet.sym} 960 0 0 0 {name=Nnear model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=join}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=near}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=foot}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {3 fins: up to four devices in series down to ground} 900 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=Nodd model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=join}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=odd}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=odd_leg}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {3 fins: same stack} -60 310 0 0 0.2 0.2 {}
C {nfet.sym} 320 260 0 0 {name=Nodd_enable model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=odd_leg}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=nd0}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=foot}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vss}
T {3 fins: static, enables the odd tap} 260 310 0 0 0.2 0.2 {}
C {nfet.sym} 640 260 0 0 {name=Nten model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=join}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=nd1}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=ten_leg}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {3 fins: static, with nd3 bypasses near for N = 10} 580 310 0 0 0.2 0.2 {}
C {nfet.sym} 960 260 0 0 {name=Nten_enable model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=ten_leg}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=nd3}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=foot}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=vss}
T {3 fins: static, series partner of the device above} 900 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=Nup_out model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=q}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {2 fins: drives the next stage or fb with 1 fF and wire} -60 570 0 0 0.2 0.2 {}
C {nfet.sym} 320 520 0 0 {name=Ndown_clock model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=q}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=lower}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=vss}
T {2 fins: two-high stack, holds q in the low phase} 260 570 0 0 0.2 0.2 {}
C {nfet.sym} 640 520 0 0 {name=Ndown_out model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=lower}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=y}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=vss}
T {2 fins: matches the clocked device above} 580 570 0 0 0.2 0.2 {}
C {capa.sym} 0 840 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 810 0 1 {name=l45 lab=y}
C {lab_pin.sym} 0 870 0 1 {name=l46 lab=vss}
C {capa.sym} 160 840 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 160 810 0 1 {name=l47 lab=join}
C {lab_pin.sym} 160 870 0 1 {name=l48 lab=vss}
C {capa.sym} 320 840 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 320 810 0 1 {name=l49 lab=odd_leg}
C {lab_pin.sym} 320 870 0 1 {name=l50 lab=vss}
C {capa.sym} 480 840 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 480 810 0 1 {name=l51 lab=ten_leg}
C {lab_pin.sym} 480 870 0 1 {name=l52 lab=vss}
C {capa.sym} 640 840 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 640 810 0 1 {name=l53 lab=lower}
C {lab_pin.sym} 640 870 0 1 {name=l54 lab=vss}
