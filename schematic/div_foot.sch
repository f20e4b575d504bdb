v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=foot}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nfoot model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=foot}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 fins: six stages evaluate through it, fb delay 18 ps at tt} -60 50 0 0 0.2 0.2 {}
