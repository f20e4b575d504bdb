v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: Cstart holds startx low through the supply ramp, and the falling pd edge pulls it low again} -400 -580 0 0 0.3 0.3 {}
T {after a power-down. The kick then stops once the core current charges startx, so it draws nothing.} -400 -540 0 0 0.3 0.3 {}
T {Nstart_leak keeps the operating point of a loop deck in the running state.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=pd}
C {opin.sym} -400 -370 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -340 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -310 0 0 {name=p4 lab=ibcp}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ibring}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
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
C {pfet.sym} 840 200 0 0 {name=Nstart_inject model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 170 0 1 {name=l21 lab=vgn}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=startx}
C {lab_pin.sym} 860 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 860 200 0 1 {name=l24 lab=vdd}
T {one fin: kicks vgn until startx rises} 930 160 0 0 0.2 0.2 {}
C {pfet.sym} 1260 200 0 0 {name=Nstart_sense model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 170 0 1 {name=l25 lab=startx}
C {lab_pin.sym} 1240 200 0 0 {name=l26 lab=vgp}
C {lab_pin.sym} 1280 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l28 lab=vdd}
T {one fin: charges startx once the core conducts} 1350 160 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Nstart_leak model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=startx}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {off slvt, about 1 nA: no dc solution with the core off} 90 360 0 0 0.2 0.2 {}
C {pfet.sym} 420 400 0 0 {name=Nstart_hold model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 1 {name=l33 lab=startx}
C {lab_pin.sym} 400 400 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 440 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l36 lab=vdd}
T {one fin: holds the kick off in power-down} 510 360 0 0 0.2 0.2 {}
C {capa.sym} 840 400 0 0 {name=Cstart value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 840 370 0 1 {name=l37 lab=startx}
C {lab_pin.sym} 840 430 0 1 {name=l38 lab=pd}
T {to pd, not vss: the falling pd edge rearms the kick} 930 360 0 0 0.2 0.2 {}
C {nfet.sym} 1260 400 0 0 {name=Npd_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 370 0 1 {name=l39 lab=pdb}
C {lab_pin.sym} 1240 400 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 1280 430 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1280 400 0 1 {name=l42 lab=vss}
T {one fin: drives four gates, no speed need} 1350 360 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Npd_inv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l43 lab=pdb}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l46 lab=vdd}
T {two fins: drives four gates, no speed need} 90 560 0 0 0.2 0.2 {}
C {nfet.sym} 420 600 0 0 {name=Npd_vgn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 570 0 1 {name=l47 lab=vgn}
C {lab_pin.sym} 400 600 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 440 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l50 lab=vss}
T {one fin: holds the NMOS gates at vss} 510 560 0 0 0.2 0.2 {}
C {pfet.sym} 840 600 0 0 {name=Npd_vgp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 570 0 1 {name=l51 lab=vgp}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=pdb}
C {lab_pin.sym} 860 630 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 860 600 0 1 {name=l54 lab=vdd}
T {one fin: holds the PMOS gates at vdd} 930 560 0 0 0.2 0.2 {}
C {pfet.sym} 1260 600 0 0 {name=Npd_vpass model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 570 0 1 {name=l55 lab=vpass}
C {lab_pin.sym} 1240 600 0 0 {name=l56 lab=pdb}
C {lab_pin.sym} 1280 630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1280 600 0 1 {name=l58 lab=vdd}
T {one fin: turns off the V/R pass device} 1350 560 0 0 0.2 0.2 {}
C {res.sym} 0 800 0 0 {name=Rvcm_top value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 0 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l60 lab=vcm}
T {100 kohm: about 3.5 uA at tt} 90 760 0 0 0.2 0.2 {}
C {res.sym} 420 800 0 0 {name=Rvcm_bottom value="\{98.7k*rscale\}" m=1}
C {lab_pin.sym} 420 770 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 420 830 0 1 {name=l62 lab=divbottom}
T {short by the switch resistance, so vcm sits at vdd/2} 510 760 0 0 0.2 0.2 {}
C {nfet.sym} 840 800 0 0 {name=Ndivider_switch model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 770 0 1 {name=l63 lab=divbottom}
C {lab_pin.sym} 820 800 0 0 {name=l64 lab=pdb}
C {lab_pin.sym} 860 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l66 lab=vss}
T {4 fins: about 1 kohm, opens in power-down} 930 760 0 0 0.2 0.2 {}
C {capa.sym} 1260 800 0 0 {name=Cdivider value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 1260 770 0 1 {name=l67 lab=divbottom}
C {lab_pin.sym} 1260 830 0 1 {name=l68 lab=vss}
T {holds the open switch node below vdd on the pdb edge} 1350 760 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cvcm value="\{0.5p*cscale\}" m=1}
C {lab_pin.sym} 0 970 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 0 1030 0 1 {name=l70 lab=vss}
T {0.5 pF: keeps gate kickback off vcm} 90 960 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=Nring_source model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 970 0 1 {name=l71 lab=ibring}
C {lab_pin.sym} 400 1000 0 0 {name=l72 lab=vgp}
C {lab_pin.sym} 440 1030 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 440 1000 0 1 {name=l74 lab=vdd}
T {8 fins: 4 units, 40 uA} 510 960 0 0 0.2 0.2 {}
C {pfet.sym} 840 1000 0 0 {name=Nvbn_source model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 970 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 820 1000 0 0 {name=l76 lab=vgp}
C {lab_pin.sym} 860 1030 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l78 lab=vdd}
T {one unit, 10 uA} 930 960 0 0 0.2 0.2 {}
C {nfet.sym} 1260 1000 0 0 {name=Nvbn_diode model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 970 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 1240 1000 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1280 1030 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l82 lab=vss}
T {2 fins at 10 uA: the shared vbn reference} 1350 960 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nota_tail model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l83 lab=otatail}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=vgn}
C {lab_pin.sym} 20 1230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l86 lab=vss}
T {half a unit, 5 uA} 90 1160 0 0 0.2 0.2 {}
C {nfet.sym} 420 1200 0 0 {name=Nota_inp model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 440 1170 0 1 {name=l87 lab=otamirror}
C {lab_pin.sym} 400 1200 0 0 {name=l88 lab=vres}
C {lab_pin.sym} 440 1230 0 1 {name=l89 lab=otatail}
C {lab_pin.sym} 440 1200 0 1 {name=l90 lab=vss}
T {slvt, so inputs at vdd/2 leave the tail its VDS} 510 1160 0 0 0.2 0.2 {}
C {nfet.sym} 840 1200 0 0 {name=Nota_inn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 860 1170 0 1 {name=l91 lab=vpass}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vcm}
C {lab_pin.sym} 860 1230 0 1 {name=l93 lab=otatail}
C {lab_pin.sym} 860 1200 0 1 {name=l94 lab=vss}
T {matched to the other input} 930 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1200 0 0 {name=Nota_load_diode model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1170 0 1 {name=l95 lab=otamirror}
C {lab_pin.sym} 1240 1200 0 0 {name=l96 lab=otamirror}
C {lab_pin.sym} 1280 1230 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1280 1200 0 1 {name=l98 lab=vdd}
T {2 fins: mirror load, 2.5 uA a side} 1350 1160 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=Nota_load_mirror model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l99 lab=vpass}
C {lab_pin.sym} -20 1400 0 0 {name=l100 lab=otamirror}
C {lab_pin.sym} 20 1430 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l102 lab=vdd}
T {equal to the load diode} 90 1360 0 0 0.2 0.2 {}
C {capa.sym} 420 1400 0 0 {name=Cota value="\{0.2p*cscale\}" m=1}
C {lab_pin.sym} 420 1370 0 1 {name=l103 lab=vpass}
C {lab_pin.sym} 420 1430 0 1 {name=l104 lab=vdd}
T {0.2 pF: dominant pole of the V/R loop} 510 1360 0 0 0.2 0.2 {}
C {pfet.sym} 840 1400 0 0 {name=Nvr_pass model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1370 0 1 {name=l105 lab=vres}
C {lab_pin.sym} 820 1400 0 0 {name=l106 lab=vpass}
C {lab_pin.sym} 860 1430 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 1400 0 1 {name=l108 lab=vdd}
T {one unit, forces vdd/2 across Rcp} 930 1360 0 0 0.2 0.2 {}
C {res.sym} 1260 1400 0 0 {name=Rcp value="\{34.7k*rscale\}" m=1}
C {lab_pin.sym} 1260 1370 0 1 {name=l109 lab=vres}
C {lab_pin.sym} 1260 1430 0 1 {name=l110 lab=vss}
T {filter resistor kind, vdd/2 over 34.7 kohm is 10 uA at tt} 1350 1360 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=Ncp_source model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l111 lab=ibcp}
C {lab_pin.sym} -20 1600 0 0 {name=l112 lab=vpass}
C {lab_pin.sym} 20 1630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l114 lab=vdd}
T {equal to the pass device, 10 uA} 90 1560 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l115 lab=vgn}
C {lab_pin.sym} 0 1930 0 1 {name=l116 lab=vss}
C {capa.sym} 210 1900 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 210 1870 0 1 {name=l117 lab=vgp}
C {lab_pin.sym} 210 1930 0 1 {name=l118 lab=vss}
C {capa.sym} 420 1900 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 420 1870 0 1 {name=l119 lab=degen}
C {lab_pin.sym} 420 1930 0 1 {name=l120 lab=vss}
C {capa.sym} 630 1900 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 630 1870 0 1 {name=l121 lab=startx}
C {lab_pin.sym} 630 1930 0 1 {name=l122 lab=vss}
C {capa.sym} 840 1900 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 840 1870 0 1 {name=l123 lab=pdb}
C {lab_pin.sym} 840 1930 0 1 {name=l124 lab=vss}
C {capa.sym} 1050 1900 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1050 1870 0 1 {name=l125 lab=vpass}
C {lab_pin.sym} 1050 1930 0 1 {name=l126 lab=vss}
C {capa.sym} 1260 1900 0 0 {name=Cw7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1260 1870 0 1 {name=l127 lab=divbottom}
C {lab_pin.sym} 1260 1930 0 1 {name=l128 lab=vss}
C {capa.sym} 1470 1900 0 0 {name=Cw8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1470 1870 0 1 {name=l129 lab=otatail}
C {lab_pin.sym} 1470 1930 0 1 {name=l130 lab=vss}
C {capa.sym} 0 2020 0 0 {name=Cw9 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1990 0 1 {name=l131 lab=otamirror}
C {lab_pin.sym} 0 2050 0 1 {name=l132 lab=vss}
C {capa.sym} 210 2020 0 0 {name=Cw10 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 210 1990 0 1 {name=l133 lab=vres}
C {lab_pin.sym} 210 2050 0 1 {name=l134 lab=vss}
