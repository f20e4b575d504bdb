v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -1400 -540 0 0 {name=p3 lab=outp}
C {opin.sym} -1400 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -1400 -480 0 0 {name=p5 lab=vbn}
C {iopin.sym} -1400 -450 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1400 -420 0 0 {name=p7 lab=vss}
T {FIRST STAGE} -1400 -360 0 0 0.2 0.2 {}
C {nfet.sym} -1200 -200 0 0 {name=Nfirst_inp_1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -1180 -230 0 1 {name=l1 lab=amp_n}
C {lab_pin.sym} -1220 -200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -1180 -170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -1180 -200 0 1 {name=l4 lab=vss}
T {two units of 4 fins a side: 3.7 uA a fin, gm/I near 19, gain near 2.8 into 5 kohm} -1080 -210 0 0 0.2 0.2 {}
C {nfet.sym} -1200 -50 0 0 {name=Nfirst_inp_2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -1180 -80 0 1 {name=l5 lab=amp_n}
C {lab_pin.sym} -1220 -50 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -1180 -20 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -1180 -50 0 1 {name=l8 lab=vss}
C {nfet.sym} -700 -200 0 0 {name=Nfirst_inn_1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -680 -230 0 1 {name=l9 lab=amp_p}
C {lab_pin.sym} -720 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -680 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -680 -200 0 1 {name=l12 lab=vss}
C {nfet.sym} -700 -50 0 0 {name=Nfirst_inn_2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -680 -80 0 1 {name=l13 lab=amp_p}
C {lab_pin.sym} -720 -50 0 0 {name=l14 lab=inn}
C {lab_pin.sym} -680 -20 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -680 -50 0 1 {name=l16 lab=vss}
C {nfet.sym} -1200 150 0 0 {name=Nfirst_tail model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} -1180 120 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -1220 150 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -1180 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -1180 150 0 1 {name=l20 lab=vss}
T {6 times the 2-fin vbn diode: about 60 uA} -1080 140 0 0 0.2 0.2 {}
C {res.sym} -200 -200 0 0 {name=Rfirst_p value="\{5k*rscale\}" m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -200 -170 0 0 {name=l22 lab=amp_p}
T {5 kohm: 0.3 V swing at 60 uA, near 8 ps at the output} -180 -210 0 0 0.2 0.2 {}
C {res.sym} -200 -50 0 0 {name=Rfirst_n value="\{5k*rscale\}" m=1}
C {lab_pin.sym} -200 -80 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -200 -20 0 0 {name=l24 lab=amp_n}
T {SECOND STAGE} -1400 300 0 0 0.2 0.2 {}
C {capa.sym} -1200 400 0 0 {name=Ccouple_p value="\{4f*cscale\}" m=1}
C {lab_pin.sym} -1200 370 0 0 {name=l25 lab=amp_p}
C {lab_pin.sym} -1200 430 0 0 {name=l26 lab=gate_p}
T {4 fF: about 80% of the swing reaches the gate} -1180 390 0 0 0.2 0.2 {}
C {res.sym} -1000 400 0 0 {name=Rself_p value="\{200k*rscale\}" m=1}
C {lab_pin.sym} -1000 370 0 0 {name=l27 lab=gate_p}
C {lab_pin.sym} -1000 430 0 0 {name=l28 lab=stage_p}
T {200 kohm: the gate bias settles with about 0.5 ns from start-up} -980 390 0 0 0.2 0.2 {}
C {pfet.sym} -640 400 2 1 {name=Nsecond_p_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 430 0 1 {name=l29 lab=stage_p}
C {lab_pin.sym} -660 400 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} -620 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -620 400 0 1 {name=l32 lab=vdd}
C {nfet.sym} -640 550 0 0 {name=Nsecond_p_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 520 0 1 {name=l33 lab=stage_p}
C {lab_pin.sym} -660 550 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} -620 580 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -620 550 0 1 {name=l36 lab=vss}
C {pfet.sym} -480 400 2 1 {name=Nsecond_p_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 430 0 1 {name=l37 lab=stage_p}
C {lab_pin.sym} -500 400 0 0 {name=l38 lab=gate_p}
C {lab_pin.sym} -460 370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -460 400 0 1 {name=l40 lab=vdd}
C {nfet.sym} -480 550 0 0 {name=Nsecond_p_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 520 0 1 {name=l41 lab=stage_p}
C {lab_pin.sym} -500 550 0 0 {name=l42 lab=gate_p}
C {lab_pin.sym} -460 580 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -460 550 0 1 {name=l44 lab=vss}
C {pfet.sym} -320 400 2 1 {name=Nsecond_p_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 430 0 1 {name=l45 lab=stage_p}
C {lab_pin.sym} -340 400 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} -300 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -300 400 0 1 {name=l48 lab=vdd}
C {nfet.sym} -320 550 0 0 {name=Nsecond_p_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 520 0 1 {name=l49 lab=stage_p}
C {lab_pin.sym} -340 550 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} -300 580 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -300 550 0 1 {name=l52 lab=vss}
C {pfet.sym} -160 400 2 1 {name=Nsecond_p_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 430 0 1 {name=l53 lab=stage_p}
C {lab_pin.sym} -180 400 0 0 {name=l54 lab=gate_p}
C {lab_pin.sym} -140 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -140 400 0 1 {name=l56 lab=vdd}
T {four 1-fin units a side, so each offset moves the trip point by a quarter} -40 390 0 0 0.2 0.2 {}
C {nfet.sym} -160 550 0 0 {name=Nsecond_p_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 520 0 1 {name=l57 lab=stage_p}
C {lab_pin.sym} -180 550 0 0 {name=l58 lab=gate_p}
C {lab_pin.sym} -140 580 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -140 550 0 1 {name=l60 lab=vss}
C {capa.sym} -1200 750 0 0 {name=Ccouple_n value="\{4f*cscale\}" m=1}
C {lab_pin.sym} -1200 720 0 0 {name=l61 lab=amp_n}
C {lab_pin.sym} -1200 780 0 0 {name=l62 lab=gate_n}
C {res.sym} -1000 750 0 0 {name=Rself_n value="\{200k*rscale\}" m=1}
C {lab_pin.sym} -1000 720 0 0 {name=l63 lab=gate_n}
C {lab_pin.sym} -1000 780 0 0 {name=l64 lab=stage_n}
C {pfet.sym} -640 750 2 1 {name=Nsecond_n_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 780 0 1 {name=l65 lab=stage_n}
C {lab_pin.sym} -660 750 0 0 {name=l66 lab=gate_n}
C {lab_pin.sym} -620 720 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -620 750 0 1 {name=l68 lab=vdd}
C {nfet.sym} -640 900 0 0 {name=Nsecond_n_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 870 0 1 {name=l69 lab=stage_n}
C {lab_pin.sym} -660 900 0 0 {name=l70 lab=gate_n}
C {lab_pin.sym} -620 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} -620 900 0 1 {name=l72 lab=vss}
C {pfet.sym} -480 750 2 1 {name=Nsecond_n_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 780 0 1 {name=l73 lab=stage_n}
C {lab_pin.sym} -500 750 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} -460 720 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -460 750 0 1 {name=l76 lab=vdd}
C {nfet.sym} -480 900 0 0 {name=Nsecond_n_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 870 0 1 {name=l77 lab=stage_n}
C {lab_pin.sym} -500 900 0 0 {name=l78 lab=gate_n}
C {lab_pin.sym} -460 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -460 900 0 1 {name=l80 lab=vss}
C {pfet.sym} -320 750 2 1 {name=Nsecond_n_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 780 0 1 {name=l81 lab=stage_n}
C {lab_pin.sym} -340 750 0 0 {name=l82 lab=gate_n}
C {lab_pin.sym} -300 720 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -300 750 0 1 {name=l84 lab=vdd}
C {nfet.sym} -320 900 0 0 {name=Nsecond_n_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 870 0 1 {name=l85 lab=stage_n}
C {lab_pin.sym} -340 900 0 0 {name=l86 lab=gate_n}
C {lab_pin.sym} -300 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -300 900 0 1 {name=l88 lab=vss}
C {pfet.sym} -160 750 2 1 {name=Nsecond_n_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 780 0 1 {name=l89 lab=stage_n}
C {lab_pin.sym} -180 750 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} -140 720 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -140 750 0 1 {name=l92 lab=vdd}
C {nfet.sym} -160 900 0 0 {name=Nsecond_n_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 870 0 1 {name=l93 lab=stage_n}
C {lab_pin.sym} -180 900 0 0 {name=l94 lab=gate_n}
C {lab_pin.sym} -140 930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -140 900 0 1 {name=l96 lab=vss}
T {OUTPUT STAGE} -1400 1050 0 0 0.2 0.2 {}
C {pfet.sym} -1050 1150 2 1 {name=Noutput_p_p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -1030 1180 0 1 {name=l97 lab=outp}
C {lab_pin.sym} -1070 1150 0 0 {name=l98 lab=stage_p}
C {lab_pin.sym} -1030 1120 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -1030 1150 0 1 {name=l100 lab=vdd}
C {nfet.sym} -1050 1300 0 0 {name=Noutput_p_n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} -1030 1270 0 1 {name=l101 lab=outp}
C {lab_pin.sym} -1070 1300 0 0 {name=l102 lab=stage_p}
C {lab_pin.sym} -1030 1330 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -1030 1300 0 1 {name=l104 lab=vss}
C {pfet.sym} -250 1150 2 1 {name=Noutput_n_p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -230 1180 0 1 {name=l105 lab=outn}
C {lab_pin.sym} -270 1150 0 0 {name=l106 lab=stage_n}
C {lab_pin.sym} -230 1120 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -230 1150 0 1 {name=l108 lab=vdd}
C {nfet.sym} -250 1300 0 0 {name=Noutput_n_n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} -230 1270 0 1 {name=l109 lab=outn}
C {lab_pin.sym} -270 1300 0 0 {name=l110 lab=stage_n}
C {lab_pin.sym} -230 1330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} -230 1300 0 1 {name=l112 lab=vss}
C {pfet.sym} -800 1150 2 1 {name=Noutput_p_p2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -780 1180 0 1 {name=l113 lab=outp}
C {lab_pin.sym} -820 1150 0 0 {name=l114 lab=stage_p}
C {lab_pin.sym} -780 1120 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -780 1150 0 1 {name=l116 lab=vdd}
T {two 3-fin units: 20 to 30 ps edges into 10 fF} -680 1140 0 0 0.2 0.2 {}
C {nfet.sym} -800 1300 0 0 {name=Noutput_p_n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} -780 1270 0 1 {name=l117 lab=outp}
C {lab_pin.sym} -820 1300 0 0 {name=l118 lab=stage_p}
C {lab_pin.sym} -780 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -780 1300 0 1 {name=l120 lab=vss}
C {pfet.sym} 0 1150 2 1 {name=Noutput_n_p2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1180 0 1 {name=l121 lab=outn}
C {lab_pin.sym} -20 1150 0 0 {name=l122 lab=stage_n}
C {lab_pin.sym} 20 1120 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l124 lab=vdd}
C {nfet.sym} 0 1300 0 0 {name=Noutput_n_n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 1270 0 1 {name=l125 lab=outn}
C {lab_pin.sym} -20 1300 0 0 {name=l126 lab=stage_n}
C {lab_pin.sym} 20 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l128 lab=vss}
T {WIRE LOAD} -1400 1450 0 0 0.2 0.2 {}
C {capa.sym} -1300 1550 0 0 {name=Cwire_tail value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -1300 1520 0 0 {name=l129 lab=tail}
C {lab_pin.sym} -1300 1580 0 0 {name=l130 lab=vss}
C {capa.sym} -1150 1550 0 0 {name=Cwire_amp_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -1150 1520 0 0 {name=l131 lab=amp_p}
C {lab_pin.sym} -1150 1580 0 0 {name=l132 lab=vss}
C {capa.sym} -1000 1550 0 0 {name=Cwire_amp_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -1000 1520 0 0 {name=l133 lab=amp_n}
C {lab_pin.sym} -1000 1580 0 0 {name=l134 lab=vss}
C {capa.sym} -850 1550 0 0 {name=Cwire_gate_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -850 1520 0 0 {name=l135 lab=gate_p}
C {lab_pin.sym} -850 1580 0 0 {name=l136 lab=vss}
C {capa.sym} -700 1550 0 0 {name=Cwire_gate_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -700 1520 0 0 {name=l137 lab=gate_n}
C {lab_pin.sym} -700 1580 0 0 {name=l138 lab=vss}
C {capa.sym} -550 1550 0 0 {name=Cwire_stage_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -550 1520 0 0 {name=l139 lab=stage_p}
C {lab_pin.sym} -550 1580 0 0 {name=l140 lab=vss}
C {capa.sym} -400 1550 0 0 {name=Cwire_stage_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -400 1520 0 0 {name=l141 lab=stage_n}
C {lab_pin.sym} -400 1580 0 0 {name=l142 lab=vss}
