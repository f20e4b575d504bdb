v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -370 0 0 {name=p2 lab=outp}
C {opin.sym} -600 -340 0 0 {name=p3 lab=outn}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vtail}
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
C {nfet.sym} 1040 300 0 0 {name=Ntail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 270 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=l18 lab=vtail}
C {lab_pin.sym} 1060 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l20 lab=vss}
T {1 fin, one of ten units on vtail: 60 uA set by the detector replica, not by a vbn diode whose offset halves it} 1000 350 0 0 0.2 0.2 {}
C {res.sym} 1560 300 0 0 {name=Rloadp value="\{7k*rscale\}" m=1}
C {lab_pin.sym} 1560 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1560 330 0 1 {name=l22 lab=outp}
T {7 kohm: 0.42 V swing at 60 uA, so the flop arm pairs shut at every corner} 1520 350 0 0 0.2 0.2 {}
C {res.sym} 0 600 0 0 {name=Rloadn value="\{7k*rscale\}" m=1}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=outn}
T {7 kohm: mirror of Rloadp} -40 650 0 0 0.2 0.2 {}
T {WIRE LOAD} -60 790 0 0 0.4 0.4 {}
C {capa.sym} 0 900 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 870 0 1 {name=l25 lab=inb}
C {lab_pin.sym} 0 930 0 1 {name=l26 lab=vss}
C {capa.sym} 520 900 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 870 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 930 0 1 {name=l28 lab=vss}
C {nfet.sym} 0 1200 0 0 {name=Ntail2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l9281 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l9282 lab=vtail}
C {lab_pin.sym} 20 1230 0 1 {name=l9283 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l9284 lab=vss}
C {nfet.sym} 520 1200 0 0 {name=Ntail3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1170 0 1 {name=l9285 lab=tail}
C {lab_pin.sym} 500 1200 0 0 {name=l9286 lab=vtail}
C {lab_pin.sym} 540 1230 0 1 {name=l9287 lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l9288 lab=vss}
C {nfet.sym} 1040 1200 0 0 {name=Ntail4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1170 0 1 {name=l9289 lab=tail}
C {lab_pin.sym} 1020 1200 0 0 {name=l9290 lab=vtail}
C {lab_pin.sym} 1060 1230 0 1 {name=l9291 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l9292 lab=vss}
C {nfet.sym} 1560 1200 0 0 {name=Ntail5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1170 0 1 {name=l9293 lab=tail}
C {lab_pin.sym} 1540 1200 0 0 {name=l9294 lab=vtail}
C {lab_pin.sym} 1580 1230 0 1 {name=l9295 lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l9296 lab=vss}
C {nfet.sym} 0 1500 0 0 {name=Ntail6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l9297 lab=tail}
C {lab_pin.sym} -20 1500 0 0 {name=l9298 lab=vtail}
C {lab_pin.sym} 20 1530 0 1 {name=l9299 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l9300 lab=vss}
C {nfet.sym} 520 1500 0 0 {name=Ntail7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1470 0 1 {name=l9301 lab=tail}
C {lab_pin.sym} 500 1500 0 0 {name=l9302 lab=vtail}
C {lab_pin.sym} 540 1530 0 1 {name=l9303 lab=vss}
C {lab_pin.sym} 540 1500 0 1 {name=l9304 lab=vss}
C {nfet.sym} 1040 1500 0 0 {name=Ntail8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1470 0 1 {name=l9305 lab=tail}
C {lab_pin.sym} 1020 1500 0 0 {name=l9306 lab=vtail}
C {lab_pin.sym} 1060 1530 0 1 {name=l9307 lab=vss}
C {lab_pin.sym} 1060 1500 0 1 {name=l9308 lab=vss}
C {nfet.sym} 1560 1500 0 0 {name=Ntail9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 1470 0 1 {name=l9309 lab=tail}
C {lab_pin.sym} 1540 1500 0 0 {name=l9310 lab=vtail}
C {lab_pin.sym} 1580 1530 0 1 {name=l9311 lab=vss}
C {lab_pin.sym} 1580 1500 0 1 {name=l9312 lab=vss}
C {nfet.sym} 0 1800 0 0 {name=Ntail10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l9313 lab=tail}
C {lab_pin.sym} -20 1800 0 0 {name=l9314 lab=vtail}
C {lab_pin.sym} 20 1830 0 1 {name=l9315 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l9316 lab=vss}
