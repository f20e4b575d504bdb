v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=vtail}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=vbn}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
T {REPLICA OF ONE MASTER HALF} -60 -110 0 0 0.4 0.4 {}
C {res.sym} 520 0 0 0 {name=Rstack value="\{7k*rscale\}" m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=replica}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=rtail}
T {7 kohm: 0.14 V, puts the tail at the latch tail VDS} 480 50 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nrtail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l7 lab=rtail}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=vtail}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l10 lab=vss}
T {1 fin, one of four units: the 20 uA master tail} 1000 50 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=Rreplica value="\{12.5k*rscale\}" m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1560 30 0 1 {name=l201 lab=replica}
T {12.5 kohm: the master load resistor} 1520 50 0 0 0.2 0.2 {}
T {TAIL UNITS} -60 1690 0 0 0.4 0.4 {}
C {nfet.sym} 0 1800 0 0 {name=Nrtail2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l210 lab=rtail}
C {lab_pin.sym} -20 1800 0 0 {name=l211 lab=vtail}
C {lab_pin.sym} 20 1830 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l213 lab=vss}
T {1 fin each: split as the master tail} -40 1850 0 0 0.2 0.2 {}
C {nfet.sym} 520 1800 0 0 {name=Nrtail3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1770 0 1 {name=l214 lab=rtail}
C {lab_pin.sym} 500 1800 0 0 {name=l215 lab=vtail}
C {lab_pin.sym} 540 1830 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 540 1800 0 1 {name=l217 lab=vss}
C {nfet.sym} 1040 1800 0 0 {name=Nrtail4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1770 0 1 {name=l218 lab=rtail}
C {lab_pin.sym} 1020 1800 0 0 {name=l219 lab=vtail}
C {lab_pin.sym} 1060 1830 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 1060 1800 0 1 {name=l221 lab=vss}
T {TARGET VDD - 0.25 V} -60 190 0 0 0.4 0.4 {}
C {res.sym} 0 300 0 0 {name=Rtop value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 0 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l12 lab=target}
T {25 kohm over 45 kohm: 0.45 V at 0.7 V} -40 350 0 0 0.2 0.2 {}
C {res.sym} 520 300 0 0 {name=Rbottom value="\{45k*rscale\}" m=1}
C {lab_pin.sym} 520 270 0 1 {name=l13 lab=target}
C {lab_pin.sym} 520 330 0 1 {name=l14 lab=vss}
T {10 uA divider} 480 350 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} -60 490 0 0 0.4 0.4 {}
C {nfet.sym} 0 600 0 0 {name=Notail model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=otail}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=vss}
T {2 fins on vbn: 10 uA} -40 650 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=Noreplica model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 570 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 500 600 0 0 {name=l20 lab=replica}
C {lab_pin.sym} 540 630 0 1 {name=l21 lab=otail}
C {lab_pin.sym} 540 600 0 1 {name=l22 lab=vss}
T {2 fins slvt: headroom at a 0.45 V input} 480 650 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=Notarget model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 570 0 1 {name=l23 lab=vtail}
C {lab_pin.sym} 1020 600 0 0 {name=l24 lab=target}
C {lab_pin.sym} 1060 630 0 1 {name=l25 lab=otail}
C {lab_pin.sym} 1060 600 0 1 {name=l26 lab=vss}
T {2 fins slvt: mirror of Noreplica} 1000 650 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=Nomirror model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 570 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 1540 600 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 1580 630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l30 lab=vdd}
T {1 fin: mirror diode} 1520 650 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=Noout model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=vtail}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vdd}
T {1 fin: vtail rises when the replica sits high} -40 950 0 0 0.2 0.2 {}
C {capa.sym} 520 900 0 0 {name=Cvtail value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 520 870 0 1 {name=l35 lab=vtail}
C {lab_pin.sym} 520 930 0 1 {name=l36 lab=vss}
T {dominant pole, and holds vtail against the kick of the flop tails} 480 950 0 0 0.2 0.2 {}
T {WIRE LOAD} -60 1090 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l37 lab=replica}
C {lab_pin.sym} 0 1230 0 1 {name=l38 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 1170 0 1 {name=l39 lab=rtail}
C {lab_pin.sym} 520 1230 0 1 {name=l40 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l41 lab=target}
C {lab_pin.sym} 1040 1230 0 1 {name=l42 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1560 1170 0 1 {name=l43 lab=otail}
C {lab_pin.sym} 1560 1230 0 1 {name=l44 lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 0 1530 0 1 {name=l46 lab=vss}
