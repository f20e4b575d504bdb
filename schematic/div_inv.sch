v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} -400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nup model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: drives one gate, settles within the low phase} -60 50 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=Ndown model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {1 fin: drives one gate} 260 50 0 0 0.2 0.2 {}
