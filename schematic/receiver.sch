v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -370 0 0 {name=p2 lab=outp}
C {opin.sym} -600 -340 0 0 {name=p3 lab=outn}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {LOCAL INVERSE} -60 -110 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Ninvp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: drives one pair gate, a few ps behind in} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Ninvn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {2 fins: matched to the pull-up} 480 50 0 0 0.2 0.2 {}
T {SWITCHING PAIR} -60 190 0 0 0.4 0.4 {}
C {nfet.sym} 0 300 0 0 {name=Npairp model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {4 fins: full CMOS swing steers all of the tail} -40 350 0 0 0.2 0.2 {}
C {nfet.sym} 520 300 0 0 {name=Npairn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 270 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 500 300 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 540 330 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 540 300 0 1 {name=l16 lab=vss}
T {4 fins: mirror of Npairp} 480 350 0 0 0.2 0.2 {}
C {nfet.sym} 1040 300 0 0 {name=Ntail model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1060 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1060 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l20 lab=vss}
T {10 fins on vbn: 50 uA, 0.25 V across 5 kohm} 1000 350 0 0 0.2 0.2 {}
C {res.sym} 1560 300 0 0 {name=Rloadp value="\{6k*rscale\}" m=1}
C {lab_pin.sym} 1560 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1560 330 0 1 {name=l22 lab=outp}
T {6 kohm: 0.3 V swing, so a weak tail still shuts the flop arm pairs} 1520 350 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=Rloadn value="\{6k*rscale\}" m=1}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=outn}
T {6 kohm: mirror of Rloadp} -40 650 0 0 0.2 0.2 {}
T {WIRE LOAD} -60 790 0 0 0.4 0.4 {}
C {capa.sym} 0 900 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 870 0 1 {name=l25 lab=inb}
C {lab_pin.sym} 0 930 0 1 {name=l26 lab=vss}
C {capa.sym} 520 900 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 870 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 930 0 1 {name=l28 lab=vss}
