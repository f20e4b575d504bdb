v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -220 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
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
C {capa.sym} 0 320 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 290 0 1 {name=l13 lab=upper}
C {lab_pin.sym} 0 350 0 1 {name=l14 lab=vss}
