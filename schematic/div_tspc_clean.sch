v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=newer}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=older}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=clk}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=foot}
C {opin.sym} -400 -100 0 0 {name=p6 lab=q}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nup_data model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=upper}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins: three-high PMOS stack in the low phase} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=Nup_newer model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=branch}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=newer}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=upper}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {3 fins: same stack} 260 50 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=Nup_older model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=branch}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=older}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=upper}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {3 fins: same stack} 580 50 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=Nup_clock model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=branch}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {3 fins: same stack} 900 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=Ndown_data model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=x}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=d}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {1 fin: single device pulling x low} -60 310 0 0 0.2 0.2 {}
C {nfet.sym} 320 260 0 0 {name=Ndown_newer model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=x}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=newer}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=pair}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vss}
T {1 fin: inputs are held, speed not critical} 260 310 0 0 0.2 0.2 {}
C {nfet.sym} 640 260 0 0 {name=Ndown_older model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=pair}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=older}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {1 fin: series partner of the device above} 580 310 0 0 0.2 0.2 {}
C {pfet.sym} 960 260 0 0 {name=Nprecharge model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=y}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=vdd}
T {2 fins: restores y within the low phase} 900 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 520 0 0 {name=Nevaluate model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=y}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=x}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=foot}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {2 fins: discharges y through the shared foot} -60 570 0 0 0.2 0.2 {}
C {pfet.sym} 320 520 0 0 {name=Nup_out model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=q}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=y}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=vdd}
T {2 fins: drives the next stage or fb with 1 fF and wire} 260 570 0 0 0.2 0.2 {}
C {nfet.sym} 640 520 0 0 {name=Ndown_clock model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=q}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=lower}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=vss}
T {2 fins: two-high stack, holds q in the low phase} 580 570 0 0 0.2 0.2 {}
C {nfet.sym} 960 520 0 0 {name=Ndown_out model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 490 0 1 {name=l45 lab=lower}
C {lab_pin.sym} 940 520 0 0 {name=l46 lab=y}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l48 lab=vss}
T {2 fins: matches the clocked device above} 900 570 0 0 0.2 0.2 {}
C {capa.sym} 0 840 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 810 0 1 {name=l49 lab=upper}
C {lab_pin.sym} 0 870 0 1 {name=l50 lab=vss}
C {capa.sym} 160 840 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 160 810 0 1 {name=l51 lab=branch}
C {lab_pin.sym} 160 870 0 1 {name=l52 lab=vss}
C {capa.sym} 320 840 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 320 810 0 1 {name=l53 lab=pair}
C {lab_pin.sym} 320 870 0 1 {name=l54 lab=vss}
C {capa.sym} 480 840 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 480 810 0 1 {name=l55 lab=x}
C {lab_pin.sym} 480 870 0 1 {name=l56 lab=vss}
C {capa.sym} 640 840 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 640 810 0 1 {name=l57 lab=y}
C {lab_pin.sym} 640 870 0 1 {name=l58 lab=vss}
C {capa.sym} 800 840 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 800 810 0 1 {name=l59 lab=lower}
C {lab_pin.sym} 800 870 0 1 {name=l60 lab=vss}
