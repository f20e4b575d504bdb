v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=upp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=upn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=dnp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=dnn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=hold}
C {opin.sym} -600 -250 0 0 {name=p6 lab=reset_n}
C {opin.sym} -600 -220 0 0 {name=p7 lab=reset}
C {opin.sym} -600 -205 0 0 {name=pdelayed lab=delayed}
C {opin.sym} -600 -190 0 0 {name=p8 lab=busy}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=vtail}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=vbn}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=vss}
T {UP AND DN DECODE} -60 -110 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vtail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 fin, one of eight units on vtail: the replica sets 6 uA a unit at every corner, and eight draws average the offsets} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nuphigh model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=uphigh}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=upp}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {6 fins rvt: steers on UP, off side shut at 0.25 V} 480 50 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nuplow model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=uplow}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=upn}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {6 fins rvt: mirror of Nuphigh} 1000 50 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nboth model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=reset_n}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=dnp}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=uphigh}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {6 fins rvt: UP and DN both set pull reset_n} 1520 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=Nuponly model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=dnn}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=uphigh}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {6 fins rvt: UP alone, current to the rail} -40 350 0 0 0.2 0.2 {}
C {nfet.sym} 520 300 0 0 {name=Ndnonly model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 540 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=dnp}
C {lab_pin.sym} 540 330 0 1 {name=l23 lab=uplow}
C {lab_pin.sym} 540 300 0 1 {name=l24 lab=vss}
T {6 fins rvt: DN alone, current to the rail} 480 350 0 0 0.2 0.2 {}
C {nfet.sym} 1040 300 0 0 {name=Nidle model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1060 270 0 1 {name=l25 lab=busy}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=dnn}
C {lab_pin.sym} 1060 330 0 1 {name=l27 lab=uplow}
C {lab_pin.sym} 1060 300 0 1 {name=l28 lab=vss}
T {6 fins rvt: neither set holds busy low} 1000 350 0 0 0.2 0.2 {}
C {nfet.sym} 1560 300 0 0 {name=Nupfirst model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1580 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=upp}
C {lab_pin.sym} 1580 330 0 1 {name=l31 lab=uplow}
C {lab_pin.sym} 1580 300 0 1 {name=l32 lab=vss}
T {4 fins rvt: UP first lifts uplow from the rail, not from busy, so the two signs trip within 2 ps} 1520 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nhold model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=reset_n}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {1 fin: hold keeps both flops cleared} -40 650 0 0 0.2 0.2 {}
C {res.sym} 520 600 0 0 {name=Rreset value="\{14k*rscale\}" m=1}
C {lab_pin.sym} 520 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l38 lab=reset_n}
T {14 kohm: twice the drop that 48 uA needs to reach the stack floor, so reset_n goes fully low with any tail offset} 480 650 0 0 0.2 0.2 {}
C {res.sym} 1040 600 0 0 {name=Rbusy value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 1040 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1040 630 0 1 {name=l41 lab=busy}
T {10 kohm: busy charges as this resistor times a gate capacitance, so the trip follows rscale and not the product of two passives; sets both trip points near 30 ps at tt} 1000 650 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=Nbusycap model=pmos_lvt l=100n nfin=24}
C {lab_pin.sym} 1580 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l44 lab=busy}
C {lab_pin.sym} 1580 630 0 1 {name=l44b lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l44c lab=vdd}
T {24 fins 100n lvt PMOS on vdd: a gate, so the busy capacitance does not follow cscale. It falls once busy passes VDD less the PMOS threshold, early in the ramp at ss and late at ff, which offsets the slow corner's longer decode and sampler delays} 1520 650 0 0 0.2 0.2 {}
T {RESET DELAY AND DRIVER} -60 790 0 0 0.4 0.4 {}
C {res.sym} 0 900 0 0 {name=Rdelay value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 0 870 0 1 {name=l45 lab=reset_n}
C {lab_pin.sym} 0 930 0 1 {name=l46 lab=delayed}
T {8 kohm with Cdelay: holds the reset long enough for a 40 to 60 ps pulse} -40 950 0 0 0.2 0.2 {}
C {capa.sym} 520 900 0 0 {name=Cdelay value="\{0.5f*cscale\}" m=1}
C {lab_pin.sym} 520 870 0 1 {name=l47 lab=delayed}
C {lab_pin.sym} 520 930 0 1 {name=l48 lab=vss}
T {reset delay} 480 950 0 0 0.2 0.2 {}
C {pfet.sym} 1040 900 0 0 {name=Ndrivep model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1060 870 0 1 {name=l49 lab=reset}
C {lab_pin.sym} 1020 900 0 0 {name=l50 lab=delayed}
C {lab_pin.sym} 1060 930 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 900 0 1 {name=l52 lab=vdd}
T {3 fins slvt: lifts the clear gates near the rail from the 0.35 to 0.45 V floor of reset_n} 1000 950 0 0 0.2 0.2 {}
C {nfet.sym} 1560 900 0 0 {name=Ndriven model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 870 0 1 {name=l53 lab=reset}
C {lab_pin.sym} 1540 900 0 0 {name=l54 lab=delayed}
C {lab_pin.sym} 1580 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 900 0 1 {name=l56 lab=vss}
T {2 fins rvt: stays off at the 0.35 V floor of reset_n} 1520 950 0 0 0.2 0.2 {}
T {WIRE LOAD} -60 1090 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 0 1230 0 1 {name=l58 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 1170 0 1 {name=l59 lab=uphigh}
C {lab_pin.sym} 520 1230 0 1 {name=l60 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l61 lab=uplow}
C {lab_pin.sym} 1040 1230 0 1 {name=l62 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1560 1170 0 1 {name=l63 lab=delayed}
C {lab_pin.sym} 1560 1230 0 1 {name=l64 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=Ntail2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l9641 lab=tail}
C {lab_pin.sym} -20 2400 0 0 {name=l9642 lab=vtail}
C {lab_pin.sym} 20 2430 0 1 {name=l9643 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l9644 lab=vss}
T {1 fin: unit of the decode tail} -40 2450 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=Ntail3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2370 0 1 {name=l9645 lab=tail}
C {lab_pin.sym} 500 2400 0 0 {name=l9646 lab=vtail}
C {lab_pin.sym} 540 2430 0 1 {name=l9647 lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l9648 lab=vss}
C {nfet.sym} 1040 2400 0 0 {name=Ntail4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2370 0 1 {name=l9649 lab=tail}
C {lab_pin.sym} 1020 2400 0 0 {name=l9650 lab=vtail}
C {lab_pin.sym} 1060 2430 0 1 {name=l9651 lab=vss}
C {lab_pin.sym} 1060 2400 0 1 {name=l9652 lab=vss}
C {nfet.sym} 1560 2400 0 0 {name=Ntail5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 2370 0 1 {name=l9653 lab=tail}
C {lab_pin.sym} 1540 2400 0 0 {name=l9654 lab=vtail}
C {lab_pin.sym} 1580 2430 0 1 {name=l9655 lab=vss}
C {lab_pin.sym} 1580 2400 0 1 {name=l9656 lab=vss}
C {nfet.sym} 0 2700 0 0 {name=Ntail6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2670 0 1 {name=l9657 lab=tail}
C {lab_pin.sym} -20 2700 0 0 {name=l9658 lab=vtail}
C {lab_pin.sym} 20 2730 0 1 {name=l9659 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l9660 lab=vss}
C {nfet.sym} 520 2700 0 0 {name=Ntail7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2670 0 1 {name=l9661 lab=tail}
C {lab_pin.sym} 500 2700 0 0 {name=l9662 lab=vtail}
C {lab_pin.sym} 540 2730 0 1 {name=l9663 lab=vss}
C {lab_pin.sym} 540 2700 0 1 {name=l9664 lab=vss}
C {nfet.sym} 1040 2700 0 0 {name=Ntail8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2670 0 1 {name=l9665 lab=tail}
C {lab_pin.sym} 1020 2700 0 0 {name=l9666 lab=vtail}
C {lab_pin.sym} 1060 2730 0 1 {name=l9667 lab=vss}
C {lab_pin.sym} 1060 2700 0 1 {name=l9668 lab=vss}
