v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clkp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=clkn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=reset}
C {ipin.sym} -600 -325 0 0 {name=presetb lab=resetb}
C {opin.sym} -600 -310 0 0 {name=p4 lab=qp}
C {opin.sym} -600 -280 0 0 {name=p5 lab=qn}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vtail}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
T {MASTER, D HIGH} -60 -110 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=Nmtail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mtail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vtail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 fin, one of four units: 20 uA in all, set by the replica} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nmarm model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=mn}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=clkn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=mtail}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {8 fins rvt: clock low arms the master, off side shut at 0.25 V swing} 480 50 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nmclk model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=mhold}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=clkp}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=mtail}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {8 fins rvt: clock high moves the tail to the hold pair} 1000 50 0 0 0.2 0.2 {}
C {nfet.sym} 1560 0 0 0 {name=Nmholdn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=mn}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=mp}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=mhold}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {4 fins: hold pair, 5 uA a fin for loop gain above 1} 1520 50 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=Nmholdp model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=mp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=mn}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=mhold}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {4 fins: mirror of Nmholdn} -40 350 0 0 0.2 0.2 {}
C {nfet.sym} 1560 300 0 0 {name=Nmclear model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 270 0 1 {name=l29 lab=mp}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 1580 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l32 lab=vss}
T {4 fins slvt: the master clears at a lower reset level than the slave clear acts, so the clear always goes through the latch and the reset loop has no resting middle} 1520 350 0 0 0.2 0.2 {}
T {SLAVE} -60 490 0 0 0.4 0.4 {}
C {nfet.sym} 0 600 0 0 {name=Nstail model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=stail}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=vtail}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {2 fins, one of four units: 40 uA in all for the pump gates} -40 650 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=Nsclk model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 540 570 0 1 {name=l37 lab=strack}
C {lab_pin.sym} 500 600 0 0 {name=l38 lab=clkp}
C {lab_pin.sym} 540 630 0 1 {name=l39 lab=stail}
C {lab_pin.sym} 540 600 0 1 {name=l40 lab=vss}
T {16 fins rvt: low drop keeps the data pair out of deep triode} 480 650 0 0 0.2 0.2 {}
C {nfet.sym} 1040 600 0 0 {name=Nsarm model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1060 570 0 1 {name=l41 lab=shold}
C {lab_pin.sym} 1020 600 0 0 {name=l42 lab=clkn}
C {lab_pin.sym} 1060 630 0 1 {name=l43 lab=stail}
C {lab_pin.sym} 1060 600 0 1 {name=l44 lab=vss}
T {16 fins rvt: mirror of Nsclk} 1000 650 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=Nsdatan model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1580 570 0 1 {name=l45 lab=qn}
C {lab_pin.sym} 1540 600 0 0 {name=l46 lab=mp}
C {lab_pin.sym} 1580 630 0 1 {name=l47 lab=strack}
C {lab_pin.sym} 1580 600 0 1 {name=l48 lab=vss}
T {6 fins: passes the master while the clock is high} 1520 650 0 0 0.2 0.2 {}
C {nfet.sym} 0 900 0 0 {name=Nsdatap model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=qp}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=mn}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=strack}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vss}
T {6 fins: mirror of Nsdatan} -40 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 900 0 0 {name=Nsholdn model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 540 870 0 1 {name=l53 lab=qn}
C {lab_pin.sym} 500 900 0 0 {name=l54 lab=qp}
C {lab_pin.sym} 540 930 0 1 {name=l55 lab=shold}
C {lab_pin.sym} 540 900 0 1 {name=l56 lab=vss}
T {8 fins: 5 uA a fin keeps the hold loop gain above 1 at ss} 480 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 900 0 0 {name=Nsholdp model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1060 870 0 1 {name=l57 lab=qp}
C {lab_pin.sym} 1020 900 0 0 {name=l58 lab=qn}
C {lab_pin.sym} 1060 930 0 1 {name=l59 lab=shold}
C {lab_pin.sym} 1060 900 0 1 {name=l60 lab=vss}
T {8 fins: mirror of Nsholdn} 1000 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=Nsclear model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1170 0 1 {name=l69 lab=qp}
C {lab_pin.sym} 500 1200 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 540 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l72 lab=vss}
T {3 fins: wins against the hold pair and the resistor with any offset} 480 1250 0 0 0.2 0.2 {}
T {LOAD RESISTORS} -60 1990 0 0 0.4 0.4 {}
C {res.sym} 0 2100 0 0 {name=Rmloadp value="\{12.5k*rscale\}" m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 0 2130 0 1 {name=l201 lab=mp}
T {12.5 kohm: 0.25 V at the 20 uA tail, no active load to carry an offset} -40 2150 0 0 0.2 0.2 {}
C {res.sym} 520 2100 0 0 {name=Rmloadn value="\{12.5k*rscale\}" m=1}
C {lab_pin.sym} 520 2070 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 520 2130 0 1 {name=l203 lab=mn}
T {12.5 kohm: mirror of Rmloadp} 480 2150 0 0 0.2 0.2 {}
C {res.sym} 1040 2100 0 0 {name=Rsloadp value="\{6.25k*rscale\}" m=1}
C {lab_pin.sym} 1040 2070 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1040 2130 0 1 {name=l205 lab=qp}
T {6.25 kohm: 0.25 V at the 40 uA tail} 1000 2150 0 0 0.2 0.2 {}
C {res.sym} 1560 2100 0 0 {name=Rsloadn value="\{6.25k*rscale\}" m=1}
C {lab_pin.sym} 1560 2070 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1560 2130 0 1 {name=l207 lab=qn}
T {6.25 kohm: mirror of Rsloadp} 1520 2150 0 0 0.2 0.2 {}
T {TAIL UNITS} -60 2290 0 0 0.4 0.4 {}
C {nfet.sym} 0 2400 0 0 {name=Nmtail2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l210 lab=mtail}
C {lab_pin.sym} -20 2400 0 0 {name=l211 lab=vtail}
C {lab_pin.sym} 20 2430 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l213 lab=vss}
T {1 fin each: four units average their offsets} -40 2450 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=Nmtail3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 2370 0 1 {name=l214 lab=mtail}
C {lab_pin.sym} 500 2400 0 0 {name=l215 lab=vtail}
C {lab_pin.sym} 540 2430 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l217 lab=vss}
C {nfet.sym} 1040 2400 0 0 {name=Nmtail4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 2370 0 1 {name=l218 lab=mtail}
C {lab_pin.sym} 1020 2400 0 0 {name=l219 lab=vtail}
C {lab_pin.sym} 1060 2430 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 1060 2400 0 1 {name=l221 lab=vss}
C {nfet.sym} 0 2700 0 0 {name=Nstail2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2670 0 1 {name=l222 lab=stail}
C {lab_pin.sym} -20 2700 0 0 {name=l223 lab=vtail}
C {lab_pin.sym} 20 2730 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l225 lab=vss}
T {2 fins each: four units average their offsets} -40 2750 0 0 0.2 0.2 {}
C {nfet.sym} 520 2700 0 0 {name=Nstail3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2670 0 1 {name=l226 lab=stail}
C {lab_pin.sym} 500 2700 0 0 {name=l227 lab=vtail}
C {lab_pin.sym} 540 2730 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 540 2700 0 1 {name=l229 lab=vss}
C {nfet.sym} 1040 2700 0 0 {name=Nstail4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2670 0 1 {name=l230 lab=stail}
C {lab_pin.sym} 1020 2700 0 0 {name=l231 lab=vtail}
C {lab_pin.sym} 1060 2730 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1060 2700 0 1 {name=l233 lab=vss}
T {WIRE LOAD} -60 1390 0 0 0.4 0.4 {}
C {capa.sym} 0 1500 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l73 lab=mtail}
C {lab_pin.sym} 0 1530 0 1 {name=l74 lab=vss}
C {capa.sym} 520 1500 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 1470 0 1 {name=l75 lab=mhold}
C {lab_pin.sym} 520 1530 0 1 {name=l76 lab=vss}
C {capa.sym} 1040 1500 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1040 1470 0 1 {name=l77 lab=mp}
C {lab_pin.sym} 1040 1530 0 1 {name=l78 lab=vss}
C {capa.sym} 1560 1500 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1560 1470 0 1 {name=l79 lab=mn}
C {lab_pin.sym} 1560 1530 0 1 {name=l80 lab=vss}
C {capa.sym} 0 1800 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l81 lab=stail}
C {lab_pin.sym} 0 1830 0 1 {name=l82 lab=vss}
C {capa.sym} 520 1800 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l83 lab=strack}
C {lab_pin.sym} 520 1830 0 1 {name=l84 lab=vss}
C {capa.sym} 1040 1800 0 0 {name=Cw7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1040 1770 0 1 {name=l85 lab=shold}
C {lab_pin.sym} 1040 1830 0 1 {name=l86 lab=vss}
C {pfet.sym} 2080 300 0 0 {name=Nmrelease model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2100 270 0 1 {name=l10021 lab=mn}
C {lab_pin.sym} 2060 300 0 0 {name=l10022 lab=resetb}
C {lab_pin.sym} 2100 330 0 1 {name=l10023 lab=vdd}
C {lab_pin.sym} 2100 300 0 1 {name=l10024 lab=vdd}
T {2 fins slvt on resetb: lifts mn while the clear holds mp, so the master leaves the reset fully cleared and a weak arm current cannot set it again} 2040 350 0 0 0.2 0.2 {}
