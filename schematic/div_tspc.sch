v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=clk}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=foot}
C {opin.sym} -400 -180 0 0 {name=p4 lab=x}
C {opin.sym} -400 -140 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nup_data model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=upper}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: x rises through two PMOS in the low phase} -60 50 0 0 0.2 0.2 {}
C {pfet.sym} 320 0 0 0 {name=Nup_clock model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=upper}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {2 fins: second device of the same stack} 260 50 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=Ndown_data model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {1 fin: single device pulling x low} 580 50 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=Nprecharge model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {2 fins: restores y within the low phase} 900 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 260 0 0 {name=Nevaluate model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=foot}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {2 fins: discharges y through the shared foot} -60 310 0 0 0.2 0.2 {}
C {pfet.sym} 320 260 0 0 {name=Nup_out model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=q}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=y}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vdd}
T {2 fins: drives the next stage or fb with 1 fF and wire} 260 310 0 0 0.2 0.2 {}
C {nfet.sym} 640 260 0 0 {name=Ndown_clock model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=q}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=lower}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {2 fins: two-high stack, holds q in the low phase} 580 310 0 0 0.2 0.2 {}
C {nfet.sym} 960 260 0 0 {name=Ndown_out model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=lower}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=y}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=vss}
T {2 fins: matches the clocked device above} 900 310 0 0 0.2 0.2 {}
C {capa.sym} 0 580 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 550 0 1 {name=l33 lab=upper}
C {lab_pin.sym} 0 610 0 1 {name=l34 lab=vss}
C {capa.sym} 160 580 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 160 550 0 1 {name=l35 lab=y}
C {lab_pin.sym} 160 610 0 1 {name=l36 lab=vss}
C {capa.sym} 320 580 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 320 550 0 1 {name=l37 lab=lower}
C {lab_pin.sym} 320 610 0 1 {name=l38 lab=vss}
