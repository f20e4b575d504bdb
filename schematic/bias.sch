v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: Cstart holds startx low through the supply ramp, and the falling pd edge pulls it low again} -400 -620 0 0 0.3 0.3 {}
T {after a power-down. The kick then stops once the core current charges startx, so it draws nothing.} -400 -580 0 0 0.3 0.3 {}
T {Nstart_leak keeps the operating point of a loop deck in the running state.} -400 -540 0 0 0.3 0.3 {}
T {The pump reference is built from one-fin units so that their threshold offsets average. Its ibcp source has only 0.17 V at ss and -40 C.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pd}
C {opin.sym} -400 -370 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -340 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ibcp}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ibring}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {CORE} -20 -90 0 0 0.4 0.4 {}
C {nfet.sym} 0 0 0 0 {name=Ncore_ref model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vgn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 fins at 10 uA: the same density as the vbn diode} 90 -40 0 0 0.2 0.2 {}
C {nfet.sym} 420 0 0 0 {name=Ncore_wide model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vgp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vgn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=degen}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {8 fins: K = 4 against the reference device} 510 -40 0 0 0.2 0.2 {}
C {res.sym} 840 0 0 0 {name=Rcore value="\{7.1k*rscale\}" m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=degen}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=vss}
T {7.1 kohm sets 10 uA at tt, load resistor kind so gm tracks 1/R} 930 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1260 0 0 0 {name=Ncore_pdiode model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=vgp}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=vgp}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vdd}
T {2 fins: 10 uA unit of every PMOS mirror} 1350 -40 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cvgp value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 0 170 0 1 {name=l15 lab=vgp}
C {lab_pin.sym} 0 230 0 1 {name=l16 lab=vdd}
T {ties the PMOS gates to vdd at high frequency} 90 160 0 0 0.2 0.2 {}
C {pfet.sym} 420 200 0 0 {name=Ncore_pmirror model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 170 0 1 {name=l17 lab=vgn}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=vgp}
C {lab_pin.sym} 440 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=vdd}
T {equal to the diode, 1 : 1 core loop} 510 160 0 0 0.2 0.2 {}
T {START-UP} -20 310 0 0 0.4 0.4 {}
C {pfet.sym} 0 400 0 0 {name=Nstart_inject model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=vgn}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=startx}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {one fin: kicks vgn until startx rises} 90 360 0 0 0.2 0.2 {}
C {pfet.sym} 420 400 0 0 {name=Nstart_sense model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 1 {name=l25 lab=startx}
C {lab_pin.sym} 400 400 0 0 {name=l26 lab=vgp}
C {lab_pin.sym} 440 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l28 lab=vdd}
T {one fin: charges startx once the core conducts} 510 360 0 0 0.2 0.2 {}
C {nfet.sym} 840 400 0 0 {name=Nstart_leak model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 370 0 1 {name=l29 lab=startx}
C {lab_pin.sym} 820 400 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 860 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l32 lab=vss}
T {off slvt, about 1 nA: no dc solution with the core off} 930 360 0 0 0.2 0.2 {}
C {pfet.sym} 1260 400 0 0 {name=Nstart_hold model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 370 0 1 {name=l33 lab=startx}
C {lab_pin.sym} 1240 400 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 1280 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l36 lab=vdd}
T {one fin: holds the kick off in power-down} 1350 360 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cstart value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 570 0 1 {name=l37 lab=startx}
C {lab_pin.sym} 0 630 0 1 {name=l38 lab=pd}
T {to pd, not vss: the falling pd edge rearms the kick} 90 560 0 0 0.2 0.2 {}
T {POWER-DOWN} -20 710 0 0 0.4 0.4 {}
C {nfet.sym} 0 800 0 0 {name=Npd_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=pdb}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l42 lab=vss}
T {one fin: drives four gates, no speed need} 90 760 0 0 0.2 0.2 {}
C {pfet.sym} 420 800 0 0 {name=Npd_inv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 770 0 1 {name=l43 lab=pdb}
C {lab_pin.sym} 400 800 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 440 830 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 440 800 0 1 {name=l46 lab=vdd}
T {two fins: drives four gates, no speed need} 510 760 0 0 0.2 0.2 {}
C {nfet.sym} 840 800 0 0 {name=Npd_vgn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 1 {name=l47 lab=vgn}
C {lab_pin.sym} 820 800 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 860 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l50 lab=vss}
T {one fin: holds the NMOS gates at vss} 930 760 0 0 0.2 0.2 {}
C {pfet.sym} 1260 800 0 0 {name=Npd_vgp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 770 0 1 {name=l51 lab=vgp}
C {lab_pin.sym} 1240 800 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 1280 830 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 800 0 1 {name=l54 lab=vdd}
T {one fin: holds the PMOS gates at vdd} 1350 760 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Npd_vpass model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l55 lab=vpass}
C {lab_pin.sym} -20 1000 0 0 {name=l56 lab=pdb}
C {lab_pin.sym} 20 1030 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l58 lab=vdd}
T {one fin: turns off the V/R pass devices} 90 960 0 0 0.2 0.2 {}
T {VCM} -20 1110 0 0 0.4 0.4 {}
C {res.sym} 0 1200 0 0 {name=Rvcm_top value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 0 1230 0 1 {name=l60 lab=vcm}
T {100 kohm: about 3.5 uA at tt} 90 1160 0 0 0.2 0.2 {}
C {res.sym} 420 1200 0 0 {name=Rvcm_bottom value="\{98.7k*rscale\}" m=1}
C {lab_pin.sym} 420 1170 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 420 1230 0 1 {name=l62 lab=divbottom}
T {short by the switch resistance, so vcm sits at vdd/2} 510 1160 0 0 0.2 0.2 {}
C {nfet.sym} 840 1200 0 0 {name=Ndivider_switch model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 1170 0 1 {name=l63 lab=divbottom}
C {lab_pin.sym} 820 1200 0 0 {name=l64 lab=pdb}
C {lab_pin.sym} 860 1230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l66 lab=vss}
T {4 fins: about 1 kohm, opens in power-down} 930 1160 0 0 0.2 0.2 {}
C {capa.sym} 1260 1200 0 0 {name=Cdivider value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1260 1170 0 1 {name=l67 lab=divbottom}
C {lab_pin.sym} 1260 1230 0 1 {name=l68 lab=vss}
T {holds the open switch node below vdd on the pdb edge} 1350 1160 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cvcm value="\{0.5p*cscale\}" m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 0 1430 0 1 {name=l70 lab=vss}
T {0.5 pF: keeps gate kickback off vcm} 90 1360 0 0 0.2 0.2 {}
T {RING AND VBN} -20 1510 0 0 0.4 0.4 {}
C {pfet.sym} 0 1600 0 0 {name=Nring_source model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 1570 0 1 {name=l71 lab=ibring}
C {lab_pin.sym} -20 1600 0 0 {name=l72 lab=vgp}
C {lab_pin.sym} 20 1630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l74 lab=vdd}
T {8 fins: 4 units, 40 uA} 90 1560 0 0 0.2 0.2 {}
C {pfet.sym} 420 1600 0 0 {name=Nvbn_source model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1570 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 400 1600 0 0 {name=l76 lab=vgp}
C {lab_pin.sym} 440 1630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l78 lab=vdd}
T {one unit, 10 uA} 510 1560 0 0 0.2 0.2 {}
C {nfet.sym} 840 1600 0 0 {name=Nvbn_diode model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1570 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 820 1600 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 860 1630 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 860 1600 0 1 {name=l82 lab=vss}
T {2 fins at 10 uA: the shared vbn reference} 930 1560 0 0 0.2 0.2 {}
T {PUMP REFERENCE} -20 1710 0 0 0.4 0.4 {}
C {nfet.sym} 0 1800 0 0 {name=Nota_tail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1770 0 1 {name=l83 lab=otatail}
C {lab_pin.sym} -20 1800 0 0 {name=l84 lab=vgn}
C {lab_pin.sym} 20 1830 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l86 lab=vss}
T {half a unit, 5 uA} 90 1760 0 0 0.2 0.2 {}
C {nfet.sym} 420 1800 0 0 {name=Nota_inp0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 440 1770 0 1 {name=l87 lab=otamirror}
C {lab_pin.sym} 400 1800 0 0 {name=l88 lab=vres}
C {lab_pin.sym} 440 1830 0 1 {name=l89 lab=otatail}
C {lab_pin.sym} 440 1800 0 1 {name=l90 lab=vss}
T {one-fin unit of the input pair} 510 1760 0 0 0.2 0.2 {}
C {nfet.sym} 840 1800 0 0 {name=Nota_inn0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 1770 0 1 {name=l91 lab=vpass}
C {lab_pin.sym} 820 1800 0 0 {name=l92 lab=vcm}
C {lab_pin.sym} 860 1830 0 1 {name=l93 lab=otatail}
C {lab_pin.sym} 860 1800 0 1 {name=l94 lab=vss}
C {nfet.sym} 1260 1800 0 0 {name=Nota_inp1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1280 1770 0 1 {name=l95 lab=otamirror}
C {lab_pin.sym} 1240 1800 0 0 {name=l96 lab=vres}
C {lab_pin.sym} 1280 1830 0 1 {name=l97 lab=otatail}
C {lab_pin.sym} 1280 1800 0 1 {name=l98 lab=vss}
C {nfet.sym} 0 2000 0 0 {name=Nota_inn1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l99 lab=vpass}
C {lab_pin.sym} -20 2000 0 0 {name=l100 lab=vcm}
C {lab_pin.sym} 20 2030 0 1 {name=l101 lab=otatail}
C {lab_pin.sym} 20 2000 0 1 {name=l102 lab=vss}
C {nfet.sym} 420 2000 0 0 {name=Nota_inp2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 440 1970 0 1 {name=l103 lab=otamirror}
C {lab_pin.sym} 400 2000 0 0 {name=l104 lab=vres}
C {lab_pin.sym} 440 2030 0 1 {name=l105 lab=otatail}
C {lab_pin.sym} 440 2000 0 1 {name=l106 lab=vss}
C {nfet.sym} 840 2000 0 0 {name=Nota_inn2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 1970 0 1 {name=l107 lab=vpass}
C {lab_pin.sym} 820 2000 0 0 {name=l108 lab=vcm}
C {lab_pin.sym} 860 2030 0 1 {name=l109 lab=otatail}
C {lab_pin.sym} 860 2000 0 1 {name=l110 lab=vss}
C {nfet.sym} 1260 2000 0 0 {name=Nota_inp3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1280 1970 0 1 {name=l111 lab=otamirror}
C {lab_pin.sym} 1240 2000 0 0 {name=l112 lab=vres}
C {lab_pin.sym} 1280 2030 0 1 {name=l113 lab=otatail}
C {lab_pin.sym} 1280 2000 0 1 {name=l114 lab=vss}
C {nfet.sym} 0 2200 0 0 {name=Nota_inn3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 1 {name=l115 lab=vpass}
C {lab_pin.sym} -20 2200 0 0 {name=l116 lab=vcm}
C {lab_pin.sym} 20 2230 0 1 {name=l117 lab=otatail}
C {lab_pin.sym} 20 2200 0 1 {name=l118 lab=vss}
C {nfet.sym} 420 2200 0 0 {name=Nota_inp4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 440 2170 0 1 {name=l119 lab=otamirror}
C {lab_pin.sym} 400 2200 0 0 {name=l120 lab=vres}
C {lab_pin.sym} 440 2230 0 1 {name=l121 lab=otatail}
C {lab_pin.sym} 440 2200 0 1 {name=l122 lab=vss}
C {nfet.sym} 840 2200 0 0 {name=Nota_inn4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 2170 0 1 {name=l123 lab=vpass}
C {lab_pin.sym} 820 2200 0 0 {name=l124 lab=vcm}
C {lab_pin.sym} 860 2230 0 1 {name=l125 lab=otatail}
C {lab_pin.sym} 860 2200 0 1 {name=l126 lab=vss}
C {nfet.sym} 1260 2200 0 0 {name=Nota_inp5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1280 2170 0 1 {name=l127 lab=otamirror}
C {lab_pin.sym} 1240 2200 0 0 {name=l128 lab=vres}
C {lab_pin.sym} 1280 2230 0 1 {name=l129 lab=otatail}
C {lab_pin.sym} 1280 2200 0 1 {name=l130 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=Nota_inn5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l131 lab=vpass}
C {lab_pin.sym} -20 2400 0 0 {name=l132 lab=vcm}
C {lab_pin.sym} 20 2430 0 1 {name=l133 lab=otatail}
C {lab_pin.sym} 20 2400 0 1 {name=l134 lab=vss}
C {nfet.sym} 420 2400 0 0 {name=Nota_inp6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 440 2370 0 1 {name=l135 lab=otamirror}
C {lab_pin.sym} 400 2400 0 0 {name=l136 lab=vres}
C {lab_pin.sym} 440 2430 0 1 {name=l137 lab=otatail}
C {lab_pin.sym} 440 2400 0 1 {name=l138 lab=vss}
C {nfet.sym} 840 2400 0 0 {name=Nota_inn6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 860 2370 0 1 {name=l139 lab=vpass}
C {lab_pin.sym} 820 2400 0 0 {name=l140 lab=vcm}
C {lab_pin.sym} 860 2430 0 1 {name=l141 lab=otatail}
C {lab_pin.sym} 860 2400 0 1 {name=l142 lab=vss}
C {nfet.sym} 1260 2400 0 0 {name=Nota_inp7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1280 2370 0 1 {name=l143 lab=otamirror}
C {lab_pin.sym} 1240 2400 0 0 {name=l144 lab=vres}
C {lab_pin.sym} 1280 2430 0 1 {name=l145 lab=otatail}
C {lab_pin.sym} 1280 2400 0 1 {name=l146 lab=vss}
C {nfet.sym} 0 2600 0 0 {name=Nota_inn7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 2570 0 1 {name=l147 lab=vpass}
C {lab_pin.sym} -20 2600 0 0 {name=l148 lab=vcm}
C {lab_pin.sym} 20 2630 0 1 {name=l149 lab=otatail}
C {lab_pin.sym} 20 2600 0 1 {name=l150 lab=vss}
C {res.sym} 420 2600 0 0 {name=Rota_load_diode value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 420 2570 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 420 2630 0 1 {name=l152 lab=loadp}
T {20 kohm: 50 mV at 2.5 uA brings a load offset to the input at 0.4. More starves the OTA when the core runs high} 510 2560 0 0 0.2 0.2 {}
C {res.sym} 840 2600 0 0 {name=Rota_load_mirror value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 840 2570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 840 2630 0 1 {name=l154 lab=loadn}
T {equal to the other side} 930 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1260 2600 0 0 {name=Nota_load_diode0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2570 0 1 {name=l155 lab=otamirror}
C {lab_pin.sym} 1240 2600 0 0 {name=l156 lab=otamirror}
C {lab_pin.sym} 1280 2630 0 1 {name=l157 lab=loadp}
C {lab_pin.sym} 1280 2600 0 1 {name=l158 lab=vdd}
T {one-fin unit of the load diode} 1350 2560 0 0 0.2 0.2 {}
C {pfet.sym} 0 2800 0 0 {name=Nota_load_mirror0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2770 0 1 {name=l159 lab=vpass}
C {lab_pin.sym} -20 2800 0 0 {name=l160 lab=otamirror}
C {lab_pin.sym} 20 2830 0 1 {name=l161 lab=loadn}
C {lab_pin.sym} 20 2800 0 1 {name=l162 lab=vdd}
T {one-fin unit of the load mirror} 90 2760 0 0 0.2 0.2 {}
C {pfet.sym} 420 2800 0 0 {name=Nota_load_diode1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2770 0 1 {name=l163 lab=otamirror}
C {lab_pin.sym} 400 2800 0 0 {name=l164 lab=otamirror}
C {lab_pin.sym} 440 2830 0 1 {name=l165 lab=loadp}
C {lab_pin.sym} 440 2800 0 1 {name=l166 lab=vdd}
C {pfet.sym} 840 2800 0 0 {name=Nota_load_mirror1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2770 0 1 {name=l167 lab=vpass}
C {lab_pin.sym} 820 2800 0 0 {name=l168 lab=otamirror}
C {lab_pin.sym} 860 2830 0 1 {name=l169 lab=loadn}
C {lab_pin.sym} 860 2800 0 1 {name=l170 lab=vdd}
C {capa.sym} 1260 2800 0 0 {name=Cota value="\{0.2p*cscale\}" m=1}
C {lab_pin.sym} 1260 2770 0 1 {name=l171 lab=vpass}
C {lab_pin.sym} 1260 2830 0 1 {name=l172 lab=vdd}
T {0.2 pF: dominant pole of the V/R loop} 1350 2760 0 0 0.2 0.2 {}
C {res.sym} 0 3000 0 0 {name=Rcp value="\{34.7k*rscale\}" m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l173 lab=vres}
C {lab_pin.sym} 0 3030 0 1 {name=l174 lab=vss}
T {filter resistor kind, vdd/2 over 34.7 kohm is 10 uA at tt} 90 2960 0 0 0.2 0.2 {}
C {res.sym} 420 3000 0 0 {name=Rvr_pass value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 420 2970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 420 3030 0 1 {name=l176 lab=passtop}
T {10 kohm: 0.1 V at 10 uA, what ibcp leaves at ss and -40 C} 510 2960 0 0 0.2 0.2 {}
C {res.sym} 840 3000 0 0 {name=Rcp_source value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 840 2970 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 840 3030 0 1 {name=l178 lab=cptop}
T {equal to the pass degeneration} 930 2960 0 0 0.2 0.2 {}
C {pfet.sym} 1260 3000 0 0 {name=Nvr_pass0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2970 0 1 {name=l179 lab=vres}
C {lab_pin.sym} 1240 3000 0 0 {name=l180 lab=vpass}
C {lab_pin.sym} 1280 3030 0 1 {name=l181 lab=passtop}
C {lab_pin.sym} 1280 3000 0 1 {name=l182 lab=vdd}
T {one-fin unit of the pass device} 1350 2960 0 0 0.2 0.2 {}
C {pfet.sym} 0 3200 0 0 {name=Ncp_source0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3170 0 1 {name=l183 lab=ibcp}
C {lab_pin.sym} -20 3200 0 0 {name=l184 lab=vpass}
C {lab_pin.sym} 20 3230 0 1 {name=l185 lab=cptop}
C {lab_pin.sym} 20 3200 0 1 {name=l186 lab=vdd}
T {one-fin unit of the ibcp source} 90 3160 0 0 0.2 0.2 {}
C {pfet.sym} 420 3200 0 0 {name=Nvr_pass1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3170 0 1 {name=l187 lab=vres}
C {lab_pin.sym} 400 3200 0 0 {name=l188 lab=vpass}
C {lab_pin.sym} 440 3230 0 1 {name=l189 lab=passtop}
C {lab_pin.sym} 440 3200 0 1 {name=l190 lab=vdd}
C {pfet.sym} 840 3200 0 0 {name=Ncp_source1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3170 0 1 {name=l191 lab=ibcp}
C {lab_pin.sym} 820 3200 0 0 {name=l192 lab=vpass}
C {lab_pin.sym} 860 3230 0 1 {name=l193 lab=cptop}
C {lab_pin.sym} 860 3200 0 1 {name=l194 lab=vdd}
C {pfet.sym} 1260 3200 0 0 {name=Nvr_pass2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3170 0 1 {name=l195 lab=vres}
C {lab_pin.sym} 1240 3200 0 0 {name=l196 lab=vpass}
C {lab_pin.sym} 1280 3230 0 1 {name=l197 lab=passtop}
C {lab_pin.sym} 1280 3200 0 1 {name=l198 lab=vdd}
C {pfet.sym} 0 3400 0 0 {name=Ncp_source2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3370 0 1 {name=l199 lab=ibcp}
C {lab_pin.sym} -20 3400 0 0 {name=l200 lab=vpass}
C {lab_pin.sym} 20 3430 0 1 {name=l201 lab=cptop}
C {lab_pin.sym} 20 3400 0 1 {name=l202 lab=vdd}
C {pfet.sym} 420 3400 0 0 {name=Nvr_pass3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3370 0 1 {name=l203 lab=vres}
C {lab_pin.sym} 400 3400 0 0 {name=l204 lab=vpass}
C {lab_pin.sym} 440 3430 0 1 {name=l205 lab=passtop}
C {lab_pin.sym} 440 3400 0 1 {name=l206 lab=vdd}
C {pfet.sym} 840 3400 0 0 {name=Ncp_source3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3370 0 1 {name=l207 lab=ibcp}
C {lab_pin.sym} 820 3400 0 0 {name=l208 lab=vpass}
C {lab_pin.sym} 860 3430 0 1 {name=l209 lab=cptop}
C {lab_pin.sym} 860 3400 0 1 {name=l210 lab=vdd}
C {pfet.sym} 1260 3400 0 0 {name=Nvr_pass4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3370 0 1 {name=l211 lab=vres}
C {lab_pin.sym} 1240 3400 0 0 {name=l212 lab=vpass}
C {lab_pin.sym} 1280 3430 0 1 {name=l213 lab=passtop}
C {lab_pin.sym} 1280 3400 0 1 {name=l214 lab=vdd}
C {pfet.sym} 0 3600 0 0 {name=Ncp_source4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3570 0 1 {name=l215 lab=ibcp}
C {lab_pin.sym} -20 3600 0 0 {name=l216 lab=vpass}
C {lab_pin.sym} 20 3630 0 1 {name=l217 lab=cptop}
C {lab_pin.sym} 20 3600 0 1 {name=l218 lab=vdd}
C {pfet.sym} 420 3600 0 0 {name=Nvr_pass5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3570 0 1 {name=l219 lab=vres}
C {lab_pin.sym} 400 3600 0 0 {name=l220 lab=vpass}
C {lab_pin.sym} 440 3630 0 1 {name=l221 lab=passtop}
C {lab_pin.sym} 440 3600 0 1 {name=l222 lab=vdd}
C {pfet.sym} 840 3600 0 0 {name=Ncp_source5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3570 0 1 {name=l223 lab=ibcp}
C {lab_pin.sym} 820 3600 0 0 {name=l224 lab=vpass}
C {lab_pin.sym} 860 3630 0 1 {name=l225 lab=cptop}
C {lab_pin.sym} 860 3600 0 1 {name=l226 lab=vdd}
C {pfet.sym} 1260 3600 0 0 {name=Nvr_pass6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3570 0 1 {name=l227 lab=vres}
C {lab_pin.sym} 1240 3600 0 0 {name=l228 lab=vpass}
C {lab_pin.sym} 1280 3630 0 1 {name=l229 lab=passtop}
C {lab_pin.sym} 1280 3600 0 1 {name=l230 lab=vdd}
C {pfet.sym} 0 3800 0 0 {name=Ncp_source6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3770 0 1 {name=l231 lab=ibcp}
C {lab_pin.sym} -20 3800 0 0 {name=l232 lab=vpass}
C {lab_pin.sym} 20 3830 0 1 {name=l233 lab=cptop}
C {lab_pin.sym} 20 3800 0 1 {name=l234 lab=vdd}
C {pfet.sym} 420 3800 0 0 {name=Nvr_pass7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3770 0 1 {name=l235 lab=vres}
C {lab_pin.sym} 400 3800 0 0 {name=l236 lab=vpass}
C {lab_pin.sym} 440 3830 0 1 {name=l237 lab=passtop}
C {lab_pin.sym} 440 3800 0 1 {name=l238 lab=vdd}
C {pfet.sym} 840 3800 0 0 {name=Ncp_source7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 3770 0 1 {name=l239 lab=ibcp}
C {lab_pin.sym} 820 3800 0 0 {name=l240 lab=vpass}
C {lab_pin.sym} 860 3830 0 1 {name=l241 lab=cptop}
C {lab_pin.sym} 860 3800 0 1 {name=l242 lab=vdd}
T {WIRE LOADS} -20 3910 0 0 0.4 0.4 {}
C {capa.sym} 0 4000 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 3970 0 1 {name=l243 lab=vgn}
C {lab_pin.sym} 0 4030 0 1 {name=l244 lab=vss}
C {capa.sym} 420 4000 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 420 3970 0 1 {name=l245 lab=vgp}
C {lab_pin.sym} 420 4030 0 1 {name=l246 lab=vss}
C {capa.sym} 840 4000 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 840 3970 0 1 {name=l247 lab=degen}
C {lab_pin.sym} 840 4030 0 1 {name=l248 lab=vss}
C {capa.sym} 1260 4000 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1260 3970 0 1 {name=l249 lab=startx}
C {lab_pin.sym} 1260 4030 0 1 {name=l250 lab=vss}
C {capa.sym} 0 4200 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 4170 0 1 {name=l251 lab=pdb}
C {lab_pin.sym} 0 4230 0 1 {name=l252 lab=vss}
C {capa.sym} 420 4200 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 420 4170 0 1 {name=l253 lab=vpass}
C {lab_pin.sym} 420 4230 0 1 {name=l254 lab=vss}
C {capa.sym} 840 4200 0 0 {name=Cw7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 840 4170 0 1 {name=l255 lab=divbottom}
C {lab_pin.sym} 840 4230 0 1 {name=l256 lab=vss}
C {capa.sym} 1260 4200 0 0 {name=Cw8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1260 4170 0 1 {name=l257 lab=otatail}
C {lab_pin.sym} 1260 4230 0 1 {name=l258 lab=vss}
C {capa.sym} 0 4400 0 0 {name=Cw9 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 4370 0 1 {name=l259 lab=otamirror}
C {lab_pin.sym} 0 4430 0 1 {name=l260 lab=vss}
C {capa.sym} 420 4400 0 0 {name=Cw10 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 420 4370 0 1 {name=l261 lab=vres}
C {lab_pin.sym} 420 4430 0 1 {name=l262 lab=vss}
C {capa.sym} 840 4400 0 0 {name=Cw11 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 840 4370 0 1 {name=l263 lab=loadp}
C {lab_pin.sym} 840 4430 0 1 {name=l264 lab=vss}
C {capa.sym} 1260 4400 0 0 {name=Cw12 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1260 4370 0 1 {name=l265 lab=loadn}
C {lab_pin.sym} 1260 4430 0 1 {name=l266 lab=vss}
C {capa.sym} 0 4600 0 0 {name=Cw13 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 4570 0 1 {name=l267 lab=passtop}
C {lab_pin.sym} 0 4630 0 1 {name=l268 lab=vss}
C {capa.sym} 420 4600 0 0 {name=Cw14 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 420 4570 0 1 {name=l269 lab=cptop}
C {lab_pin.sym} 420 4630 0 1 {name=l270 lab=vss}
