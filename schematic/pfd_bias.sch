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
C {res.sym} 520 0 0 0 {name=Rstack value="\{3.5k*rscale\}" m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=replica}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=rtail}
T {3.5 kohm: 0.17 V at eight units, puts the tail at the latch tail VDS} 480 50 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nrtail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l7 lab=rtail}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=vtail}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l10 lab=vss}
T {1 fin, one of eight units: two master tails, so the replica's own offsets average over eight draws} 1000 50 0 0 0.2 0.2 {}
C {res.sym} 1560 0 0 0 {name=Rreplica value="\{6.25k*rscale\}" m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 1560 30 0 1 {name=l201 lab=replica}
T {6.25 kohm: the master load over two, for eight tail units} 1520 50 0 0 0.2 0.2 {}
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
C {res.sym} 0 300 0 0 {name=Rtop value="\{30k*rscale\}" m=1}
C {lab_pin.sym} 0 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l12 lab=target}
T {30 kohm over 40 kohm: 0.40 V at 0.7 V, a 0.3 V swing that keeps the master latch regenerating at ss} -40 350 0 0 0.2 0.2 {}
C {res.sym} 520 300 0 0 {name=Rbottom value="\{40k*rscale\}" m=1}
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
C {nfet.sym} 520 600 0 0 {name=Noreplica model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 570 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 500 600 0 0 {name=l20 lab=replica}
C {lab_pin.sym} 540 630 0 1 {name=l21 lab=otail}
C {lab_pin.sym} 540 600 0 1 {name=l22 lab=vss}
T {1 fin slvt, one of four units: headroom at a 0.40 V input, and four draws for the amplifier offset} 480 650 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=Notarget model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 570 0 1 {name=l23 lab=vtail}
C {lab_pin.sym} 1020 600 0 0 {name=l24 lab=target}
C {lab_pin.sym} 1060 630 0 1 {name=l25 lab=otail}
C {lab_pin.sym} 1060 600 0 1 {name=l26 lab=vss}
T {1 fin slvt, one of four units: mirror of Noreplica} 1000 650 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=Nomirror model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 570 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 1540 600 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 1580 630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l30 lab=vdd}
T {1 fin, one of four units: mirror diode} 1520 650 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=Noout model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=vtail}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vdd}
T {1 fin, one of four units: vtail rises when the replica sits high} -40 950 0 0 0.2 0.2 {}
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
C {nfet.sym} 0 2100 0 0 {name=Nrtail5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2070 0 1 {name=l9561 lab=rtail}
C {lab_pin.sym} -20 2100 0 0 {name=l9562 lab=vtail}
C {lab_pin.sym} 20 2130 0 1 {name=l9563 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l9564 lab=vss}
C {nfet.sym} 520 2100 0 0 {name=Nrtail6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2070 0 1 {name=l9565 lab=rtail}
C {lab_pin.sym} 500 2100 0 0 {name=l9566 lab=vtail}
C {lab_pin.sym} 540 2130 0 1 {name=l9567 lab=vss}
C {lab_pin.sym} 540 2100 0 1 {name=l9568 lab=vss}
C {nfet.sym} 1040 2100 0 0 {name=Nrtail7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2070 0 1 {name=l9569 lab=rtail}
C {lab_pin.sym} 1020 2100 0 0 {name=l9570 lab=vtail}
C {lab_pin.sym} 1060 2130 0 1 {name=l9571 lab=vss}
C {lab_pin.sym} 1060 2100 0 1 {name=l9572 lab=vss}
C {nfet.sym} 1560 2100 0 0 {name=Nrtail8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 2070 0 1 {name=l9573 lab=rtail}
C {lab_pin.sym} 1540 2100 0 0 {name=l9574 lab=vtail}
C {lab_pin.sym} 1580 2130 0 1 {name=l9575 lab=vss}
C {lab_pin.sym} 1580 2100 0 1 {name=l9576 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=Noreplica2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l9577 lab=mirror}
C {lab_pin.sym} -20 2400 0 0 {name=l9578 lab=replica}
C {lab_pin.sym} 20 2430 0 1 {name=l9579 lab=otail}
C {lab_pin.sym} 20 2400 0 1 {name=l9580 lab=vss}
C {nfet.sym} 520 2400 0 0 {name=Noreplica3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 2370 0 1 {name=l9581 lab=mirror}
C {lab_pin.sym} 500 2400 0 0 {name=l9582 lab=replica}
C {lab_pin.sym} 540 2430 0 1 {name=l9583 lab=otail}
C {lab_pin.sym} 540 2400 0 1 {name=l9584 lab=vss}
C {nfet.sym} 1040 2400 0 0 {name=Noreplica4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 2370 0 1 {name=l9585 lab=mirror}
C {lab_pin.sym} 1020 2400 0 0 {name=l9586 lab=replica}
C {lab_pin.sym} 1060 2430 0 1 {name=l9587 lab=otail}
C {lab_pin.sym} 1060 2400 0 1 {name=l9588 lab=vss}
C {nfet.sym} 0 2700 0 0 {name=Notarget2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 1 {name=l9589 lab=vtail}
C {lab_pin.sym} -20 2700 0 0 {name=l9590 lab=target}
C {lab_pin.sym} 20 2730 0 1 {name=l9591 lab=otail}
C {lab_pin.sym} 20 2700 0 1 {name=l9592 lab=vss}
C {nfet.sym} 520 2700 0 0 {name=Notarget3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 2670 0 1 {name=l9593 lab=vtail}
C {lab_pin.sym} 500 2700 0 0 {name=l9594 lab=target}
C {lab_pin.sym} 540 2730 0 1 {name=l9595 lab=otail}
C {lab_pin.sym} 540 2700 0 1 {name=l9596 lab=vss}
C {nfet.sym} 1040 2700 0 0 {name=Notarget4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1060 2670 0 1 {name=l9597 lab=vtail}
C {lab_pin.sym} 1020 2700 0 0 {name=l9598 lab=target}
C {lab_pin.sym} 1060 2730 0 1 {name=l9599 lab=otail}
C {lab_pin.sym} 1060 2700 0 1 {name=l9600 lab=vss}
C {pfet.sym} 0 3000 0 0 {name=Nomirror2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 1 {name=l9601 lab=mirror}
C {lab_pin.sym} -20 3000 0 0 {name=l9602 lab=mirror}
C {lab_pin.sym} 20 3030 0 1 {name=l9603 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l9604 lab=vdd}
C {pfet.sym} 520 3000 0 0 {name=Nomirror3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2970 0 1 {name=l9605 lab=mirror}
C {lab_pin.sym} 500 3000 0 0 {name=l9606 lab=mirror}
C {lab_pin.sym} 540 3030 0 1 {name=l9607 lab=vdd}
C {lab_pin.sym} 540 3000 0 1 {name=l9608 lab=vdd}
C {pfet.sym} 1040 3000 0 0 {name=Nomirror4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2970 0 1 {name=l9609 lab=mirror}
C {lab_pin.sym} 1020 3000 0 0 {name=l9610 lab=mirror}
C {lab_pin.sym} 1060 3030 0 1 {name=l9611 lab=vdd}
C {lab_pin.sym} 1060 3000 0 1 {name=l9612 lab=vdd}
C {pfet.sym} 0 3300 0 0 {name=Noout2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3270 0 1 {name=l9613 lab=vtail}
C {lab_pin.sym} -20 3300 0 0 {name=l9614 lab=mirror}
C {lab_pin.sym} 20 3330 0 1 {name=l9615 lab=vdd}
C {lab_pin.sym} 20 3300 0 1 {name=l9616 lab=vdd}
C {pfet.sym} 520 3300 0 0 {name=Noout3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 3270 0 1 {name=l9617 lab=vtail}
C {lab_pin.sym} 500 3300 0 0 {name=l9618 lab=mirror}
C {lab_pin.sym} 540 3330 0 1 {name=l9619 lab=vdd}
C {lab_pin.sym} 540 3300 0 1 {name=l9620 lab=vdd}
C {pfet.sym} 1040 3300 0 0 {name=Noout4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 3270 0 1 {name=l9621 lab=vtail}
C {lab_pin.sym} 1020 3300 0 0 {name=l9622 lab=mirror}
C {lab_pin.sym} 1060 3330 0 1 {name=l9623 lab=vdd}
C {lab_pin.sym} 1060 3300 0 1 {name=l9624 lab=vdd}
