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
C {capa.sym} -1200 -200 0 0 {name=Ccouple_p value="\{4f*cscale\}" m=1}
C {lab_pin.sym} -1200 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -1200 -170 0 0 {name=l2 lab=gate_p}
T {coupling: about 80% of the ring swing reaches the gate} -1180 -210 0 0 0.2 0.2 {}
C {res.sym} -1000 -200 0 0 {name=Rself_p value="\{200k*rscale\}" m=1}
C {lab_pin.sym} -1000 -230 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} -1000 -170 0 0 {name=l4 lab=stage_p}
T {self-bias: the gate settles within 2 ns of start-up} -980 -210 0 0 0.2 0.2 {}
C {pfet.sym} -640 -200 2 1 {name=Nfirst_p_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 -170 0 1 {name=l5 lab=stage_p}
C {lab_pin.sym} -660 -200 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} -620 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -620 -200 0 1 {name=l8 lab=vdd}
C {nfet.sym} -640 -50 0 0 {name=Nfirst_p_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 -80 0 1 {name=l9 lab=stage_p}
C {lab_pin.sym} -660 -50 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} -620 -20 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -620 -50 0 1 {name=l12 lab=vss}
C {pfet.sym} -480 -200 2 1 {name=Nfirst_p_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 -170 0 1 {name=l13 lab=stage_p}
C {lab_pin.sym} -500 -200 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} -460 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -460 -200 0 1 {name=l16 lab=vdd}
C {nfet.sym} -480 -50 0 0 {name=Nfirst_p_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 -80 0 1 {name=l17 lab=stage_p}
C {lab_pin.sym} -500 -50 0 0 {name=l18 lab=gate_p}
C {lab_pin.sym} -460 -20 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -460 -50 0 1 {name=l20 lab=vss}
C {pfet.sym} -320 -200 2 1 {name=Nfirst_p_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 -170 0 1 {name=l21 lab=stage_p}
C {lab_pin.sym} -340 -200 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} -300 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -300 -200 0 1 {name=l24 lab=vdd}
C {nfet.sym} -320 -50 0 0 {name=Nfirst_p_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 -80 0 1 {name=l25 lab=stage_p}
C {lab_pin.sym} -340 -50 0 0 {name=l26 lab=gate_p}
C {lab_pin.sym} -300 -20 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -300 -50 0 1 {name=l28 lab=vss}
C {pfet.sym} -160 -200 2 1 {name=Nfirst_p_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 -170 0 1 {name=l29 lab=stage_p}
C {lab_pin.sym} -180 -200 0 0 {name=l30 lab=gate_p}
C {lab_pin.sym} -140 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -140 -200 0 1 {name=l32 lab=vdd}
C {nfet.sym} -160 -50 0 0 {name=Nfirst_p_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 -80 0 1 {name=l33 lab=stage_p}
C {lab_pin.sym} -180 -50 0 0 {name=l34 lab=gate_p}
C {lab_pin.sym} -140 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -140 -50 0 1 {name=l36 lab=vss}
C {pfet.sym} 0 -200 2 1 {name=Nfirst_p_p5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l37 lab=stage_p}
C {lab_pin.sym} -20 -200 0 0 {name=l38 lab=gate_p}
C {lab_pin.sym} 20 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l40 lab=vdd}
C {nfet.sym} 0 -50 0 0 {name=Nfirst_p_n5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -80 0 1 {name=l41 lab=stage_p}
C {lab_pin.sym} -20 -50 0 0 {name=l42 lab=gate_p}
C {lab_pin.sym} 20 -20 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l44 lab=vss}
C {pfet.sym} 160 -200 2 1 {name=Nfirst_p_p6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 -170 0 1 {name=l45 lab=stage_p}
C {lab_pin.sym} 140 -200 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} 180 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 180 -200 0 1 {name=l48 lab=vdd}
C {nfet.sym} 160 -50 0 0 {name=Nfirst_p_n6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 -80 0 1 {name=l49 lab=stage_p}
C {lab_pin.sym} 140 -50 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 180 -20 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 180 -50 0 1 {name=l52 lab=vss}
C {pfet.sym} 320 -200 2 1 {name=Nfirst_p_p7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 -170 0 1 {name=l53 lab=stage_p}
C {lab_pin.sym} 300 -200 0 0 {name=l54 lab=gate_p}
C {lab_pin.sym} 340 -230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 340 -200 0 1 {name=l56 lab=vdd}
C {nfet.sym} 320 -50 0 0 {name=Nfirst_p_n7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 -80 0 1 {name=l57 lab=stage_p}
C {lab_pin.sym} 300 -50 0 0 {name=l58 lab=gate_p}
C {lab_pin.sym} 340 -20 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 340 -50 0 1 {name=l60 lab=vss}
C {pfet.sym} 480 -200 2 1 {name=Nfirst_p_p8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 -170 0 1 {name=l61 lab=stage_p}
C {lab_pin.sym} 460 -200 0 0 {name=l62 lab=gate_p}
C {lab_pin.sym} 500 -230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l64 lab=vdd}
T {8 one-fin units a side: each offset moves the trip point by 1/8} 600 -210 0 0 0.2 0.2 {}
C {nfet.sym} 480 -50 0 0 {name=Nfirst_p_n8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 -80 0 1 {name=l65 lab=stage_p}
C {lab_pin.sym} 460 -50 0 0 {name=l66 lab=gate_p}
C {lab_pin.sym} 500 -20 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 500 -50 0 1 {name=l68 lab=vss}
C {capa.sym} -1200 250 0 0 {name=Ccouple_n value="\{4f*cscale\}" m=1}
C {lab_pin.sym} -1200 220 0 0 {name=l69 lab=inn}
C {lab_pin.sym} -1200 280 0 0 {name=l70 lab=gate_n}
C {res.sym} -1000 250 0 0 {name=Rself_n value="\{200k*rscale\}" m=1}
C {lab_pin.sym} -1000 220 0 0 {name=l71 lab=gate_n}
C {lab_pin.sym} -1000 280 0 0 {name=l72 lab=stage_n}
C {pfet.sym} -640 250 2 1 {name=Nfirst_n_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 280 0 1 {name=l73 lab=stage_n}
C {lab_pin.sym} -660 250 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} -620 220 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -620 250 0 1 {name=l76 lab=vdd}
C {nfet.sym} -640 400 0 0 {name=Nfirst_n_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 370 0 1 {name=l77 lab=stage_n}
C {lab_pin.sym} -660 400 0 0 {name=l78 lab=gate_n}
C {lab_pin.sym} -620 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -620 400 0 1 {name=l80 lab=vss}
C {pfet.sym} -480 250 2 1 {name=Nfirst_n_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 280 0 1 {name=l81 lab=stage_n}
C {lab_pin.sym} -500 250 0 0 {name=l82 lab=gate_n}
C {lab_pin.sym} -460 220 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -460 250 0 1 {name=l84 lab=vdd}
C {nfet.sym} -480 400 0 0 {name=Nfirst_n_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 370 0 1 {name=l85 lab=stage_n}
C {lab_pin.sym} -500 400 0 0 {name=l86 lab=gate_n}
C {lab_pin.sym} -460 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -460 400 0 1 {name=l88 lab=vss}
C {pfet.sym} -320 250 2 1 {name=Nfirst_n_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 280 0 1 {name=l89 lab=stage_n}
C {lab_pin.sym} -340 250 0 0 {name=l90 lab=gate_n}
C {lab_pin.sym} -300 220 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -300 250 0 1 {name=l92 lab=vdd}
C {nfet.sym} -320 400 0 0 {name=Nfirst_n_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 370 0 1 {name=l93 lab=stage_n}
C {lab_pin.sym} -340 400 0 0 {name=l94 lab=gate_n}
C {lab_pin.sym} -300 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -300 400 0 1 {name=l96 lab=vss}
C {pfet.sym} -160 250 2 1 {name=Nfirst_n_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 280 0 1 {name=l97 lab=stage_n}
C {lab_pin.sym} -180 250 0 0 {name=l98 lab=gate_n}
C {lab_pin.sym} -140 220 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -140 250 0 1 {name=l100 lab=vdd}
C {nfet.sym} -160 400 0 0 {name=Nfirst_n_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 370 0 1 {name=l101 lab=stage_n}
C {lab_pin.sym} -180 400 0 0 {name=l102 lab=gate_n}
C {lab_pin.sym} -140 430 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -140 400 0 1 {name=l104 lab=vss}
C {pfet.sym} 0 250 2 1 {name=Nfirst_n_p5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 280 0 1 {name=l105 lab=stage_n}
C {lab_pin.sym} -20 250 0 0 {name=l106 lab=gate_n}
C {lab_pin.sym} 20 220 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l108 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nfirst_n_n5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l109 lab=stage_n}
C {lab_pin.sym} -20 400 0 0 {name=l110 lab=gate_n}
C {lab_pin.sym} 20 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l112 lab=vss}
C {pfet.sym} 160 250 2 1 {name=Nfirst_n_p6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 280 0 1 {name=l113 lab=stage_n}
C {lab_pin.sym} 140 250 0 0 {name=l114 lab=gate_n}
C {lab_pin.sym} 180 220 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 180 250 0 1 {name=l116 lab=vdd}
C {nfet.sym} 160 400 0 0 {name=Nfirst_n_n6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 370 0 1 {name=l117 lab=stage_n}
C {lab_pin.sym} 140 400 0 0 {name=l118 lab=gate_n}
C {lab_pin.sym} 180 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 180 400 0 1 {name=l120 lab=vss}
C {pfet.sym} 320 250 2 1 {name=Nfirst_n_p7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 280 0 1 {name=l121 lab=stage_n}
C {lab_pin.sym} 300 250 0 0 {name=l122 lab=gate_n}
C {lab_pin.sym} 340 220 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 340 250 0 1 {name=l124 lab=vdd}
C {nfet.sym} 320 400 0 0 {name=Nfirst_n_n7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 370 0 1 {name=l125 lab=stage_n}
C {lab_pin.sym} 300 400 0 0 {name=l126 lab=gate_n}
C {lab_pin.sym} 340 430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 340 400 0 1 {name=l128 lab=vss}
C {pfet.sym} 480 250 2 1 {name=Nfirst_n_p8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 280 0 1 {name=l129 lab=stage_n}
C {lab_pin.sym} 460 250 0 0 {name=l130 lab=gate_n}
C {lab_pin.sym} 500 220 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 500 250 0 1 {name=l132 lab=vdd}
C {nfet.sym} 480 400 0 0 {name=Nfirst_n_n8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 370 0 1 {name=l133 lab=stage_n}
C {lab_pin.sym} 460 400 0 0 {name=l134 lab=gate_n}
C {lab_pin.sym} 500 430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l136 lab=vss}
T {CROSS COUPLING} -1400 560 0 0 0.2 0.2 {}
T {2 one-fin units a side, a quarter of the first stage: the pair regenerates at the crossing of stage_p and stage_n but cannot hold a state against the self-bias} -100 560 0 0 0.2 0.2 {}
C {pfet.sym} -1000 650 2 1 {name=Nlatch_p_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -980 680 0 1 {name=l137 lab=stage_n}
C {lab_pin.sym} -1020 650 0 0 {name=l138 lab=stage_p}
C {lab_pin.sym} -980 620 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -980 650 0 1 {name=l140 lab=vdd}
C {nfet.sym} -1000 800 0 0 {name=Nlatch_p_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -980 770 0 1 {name=l141 lab=stage_n}
C {lab_pin.sym} -1020 800 0 0 {name=l142 lab=stage_p}
C {lab_pin.sym} -980 830 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -980 800 0 1 {name=l144 lab=vss}
C {pfet.sym} 200 650 2 1 {name=Nlatch_n_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 680 0 1 {name=l145 lab=stage_p}
C {lab_pin.sym} 180 650 0 0 {name=l146 lab=stage_n}
C {lab_pin.sym} 220 620 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 220 650 0 1 {name=l148 lab=vdd}
C {nfet.sym} 200 800 0 0 {name=Nlatch_n_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 770 0 1 {name=l149 lab=stage_p}
C {lab_pin.sym} 180 800 0 0 {name=l150 lab=stage_n}
C {lab_pin.sym} 220 830 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l152 lab=vss}
C {pfet.sym} -700 650 2 1 {name=Nlatch_p_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -680 680 0 1 {name=l153 lab=stage_n}
C {lab_pin.sym} -720 650 0 0 {name=l154 lab=stage_p}
C {lab_pin.sym} -680 620 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} -680 650 0 1 {name=l156 lab=vdd}
C {nfet.sym} -700 800 0 0 {name=Nlatch_p_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -680 770 0 1 {name=l157 lab=stage_n}
C {lab_pin.sym} -720 800 0 0 {name=l158 lab=stage_p}
C {lab_pin.sym} -680 830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} -680 800 0 1 {name=l160 lab=vss}
C {pfet.sym} 500 650 2 1 {name=Nlatch_n_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 680 0 1 {name=l161 lab=stage_p}
C {lab_pin.sym} 480 650 0 0 {name=l162 lab=stage_n}
C {lab_pin.sym} 520 620 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 520 650 0 1 {name=l164 lab=vdd}
C {nfet.sym} 500 800 0 0 {name=Nlatch_n_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 770 0 1 {name=l165 lab=stage_p}
C {lab_pin.sym} 480 800 0 0 {name=l166 lab=stage_n}
C {lab_pin.sym} 520 830 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l168 lab=vss}
T {SECOND STAGE} -1400 1100 0 0 0.2 0.2 {}
C {pfet.sym} -1050 1150 2 1 {name=Nsecond_p_p1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} -1030 1180 0 1 {name=l169 lab=outp}
C {lab_pin.sym} -1070 1150 0 0 {name=l170 lab=stage_p}
C {lab_pin.sym} -1030 1120 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} -1030 1150 0 1 {name=l172 lab=vdd}
C {nfet.sym} -1050 1300 0 0 {name=Nsecond_p_n1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -1030 1270 0 1 {name=l173 lab=outp}
C {lab_pin.sym} -1070 1300 0 0 {name=l174 lab=stage_p}
C {lab_pin.sym} -1030 1330 0 1 {name=l175 lab=vss}
C {lab_pin.sym} -1030 1300 0 1 {name=l176 lab=vss}
C {pfet.sym} -50 1150 2 1 {name=Nsecond_n_p1 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} -30 1180 0 1 {name=l177 lab=outn}
C {lab_pin.sym} -70 1150 0 0 {name=l178 lab=stage_n}
C {lab_pin.sym} -30 1120 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -30 1150 0 1 {name=l180 lab=vdd}
C {nfet.sym} -50 1300 0 0 {name=Nsecond_n_n1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -30 1270 0 1 {name=l181 lab=outn}
C {lab_pin.sym} -70 1300 0 0 {name=l182 lab=stage_n}
C {lab_pin.sym} -30 1330 0 1 {name=l183 lab=vss}
C {lab_pin.sym} -30 1300 0 1 {name=l184 lab=vss}
C {pfet.sym} -800 1150 2 1 {name=Nsecond_p_p2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} -780 1180 0 1 {name=l185 lab=outp}
C {lab_pin.sym} -820 1150 0 0 {name=l186 lab=stage_p}
C {lab_pin.sym} -780 1120 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} -780 1150 0 1 {name=l188 lab=vdd}
C {nfet.sym} -800 1300 0 0 {name=Nsecond_p_n2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -780 1270 0 1 {name=l189 lab=outp}
C {lab_pin.sym} -820 1300 0 0 {name=l190 lab=stage_p}
C {lab_pin.sym} -780 1330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} -780 1300 0 1 {name=l192 lab=vss}
C {pfet.sym} 200 1150 2 1 {name=Nsecond_n_p2 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 1180 0 1 {name=l193 lab=outn}
C {lab_pin.sym} 180 1150 0 0 {name=l194 lab=stage_n}
C {lab_pin.sym} 220 1120 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 220 1150 0 1 {name=l196 lab=vdd}
C {nfet.sym} 200 1300 0 0 {name=Nsecond_n_n2 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 220 1270 0 1 {name=l197 lab=outn}
C {lab_pin.sym} 180 1300 0 0 {name=l198 lab=stage_n}
C {lab_pin.sym} 220 1330 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l200 lab=vss}
C {pfet.sym} -550 1150 2 1 {name=Nsecond_p_p3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} -530 1180 0 1 {name=l201 lab=outp}
C {lab_pin.sym} -570 1150 0 0 {name=l202 lab=stage_p}
C {lab_pin.sym} -530 1120 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} -530 1150 0 1 {name=l204 lab=vdd}
T {3 units of 2 fins: 20 to 30 ps edges into 10 fF} -430 1140 0 0 0.2 0.2 {}
C {nfet.sym} -550 1300 0 0 {name=Nsecond_p_n3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} -530 1270 0 1 {name=l205 lab=outp}
C {lab_pin.sym} -570 1300 0 0 {name=l206 lab=stage_p}
C {lab_pin.sym} -530 1330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} -530 1300 0 1 {name=l208 lab=vss}
C {pfet.sym} 450 1150 2 1 {name=Nsecond_n_p3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 470 1180 0 1 {name=l209 lab=outn}
C {lab_pin.sym} 430 1150 0 0 {name=l210 lab=stage_n}
C {lab_pin.sym} 470 1120 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 470 1150 0 1 {name=l212 lab=vdd}
C {nfet.sym} 450 1300 0 0 {name=Nsecond_n_n3 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 470 1270 0 1 {name=l213 lab=outn}
C {lab_pin.sym} 430 1300 0 0 {name=l214 lab=stage_n}
C {lab_pin.sym} 470 1330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 470 1300 0 1 {name=l216 lab=vss}
T {WIRE LOAD} -1400 1450 0 0 0.2 0.2 {}
C {capa.sym} -1300 1550 0 0 {name=Cwire_gate_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -1300 1520 0 0 {name=l217 lab=gate_p}
C {lab_pin.sym} -1300 1580 0 0 {name=l218 lab=vss}
C {capa.sym} -1150 1550 0 0 {name=Cwire_gate_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -1150 1520 0 0 {name=l219 lab=gate_n}
C {lab_pin.sym} -1150 1580 0 0 {name=l220 lab=vss}
C {capa.sym} -1000 1550 0 0 {name=Cwire_stage_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -1000 1520 0 0 {name=l221 lab=stage_p}
C {lab_pin.sym} -1000 1580 0 0 {name=l222 lab=vss}
C {capa.sym} -850 1550 0 0 {name=Cwire_stage_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -850 1520 0 0 {name=l223 lab=stage_n}
C {lab_pin.sym} -850 1580 0 0 {name=l224 lab=vss}
