v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The gates switch the capacitor nodes, so the settling is set by the ladder and the gates alone} -400 -540 0 0 0.3 0.3 {}
T {and not by the 12 kohm zero resistors. The lines follow within 3 ns through C2.} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vcn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vcb}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=preset}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=forcep}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=forcen}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {res.sym} 0 0 0 0 {name=Rvcp value="\{12k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zerop}
T {zero resistor, half of 24 kohm} 90 -40 0 0 0.2 0.2 {}
C {capa.sym} 420 0 0 0 {name=Cvcp value="\{6.5p*cscale\}" m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=zerop}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=vcb}
T {half of 3.25 pF, on the common plate vcb} 510 -40 0 0 0.2 0.2 {}
C {capa.sym} 840 0 0 0 {name=C2vcp value="\{0.26p*cscale\}" m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=vcb}
T {half of 0.13 pF, on vcb} 930 -40 0 0 0.2 0.2 {}
C {res.sym} 1260 0 0 0 {name=Rvcn value="\{12k*rscale\}" m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=vcn}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=zeron}
T {zero resistor, half of 24 kohm} 1350 -40 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cvcn value="\{6.5p*cscale\}" m=1}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=zeron}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=vcb}
T {half of 3.25 pF, on the common plate vcb} 90 160 0 0 0.2 0.2 {}
C {capa.sym} 420 200 0 0 {name=C2vcn value="\{0.26p*cscale\}" m=1}
C {lab_pin.sym} 420 170 0 1 {name=l11 lab=vcn}
C {lab_pin.sym} 420 230 0 1 {name=l12 lab=vcb}
T {half of 0.13 pF, on vcb} 510 160 0 0 0.2 0.2 {}
C {res.sym} 840 200 0 0 {name=Rladder_top value="\{12.5k*rscale\}" m=1}
C {lab_pin.sym} 840 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 840 230 0 1 {name=l14 lab=tapup}
T {ladder ratio 2.5 : 1 : 1 : 2.5 puts the taps at vdd/2 and vdd/2 +/- vdd/7} 930 160 0 0 0.2 0.2 {}
C {res.sym} 1260 200 0 0 {name=Rladder_upper value="\{5k*rscale\}" m=1}
C {lab_pin.sym} 1260 170 0 1 {name=l15 lab=tapup}
C {lab_pin.sym} 1260 230 0 1 {name=l16 lab=tapmid}
T {5 kohm: a 20 uA ladder, stiff enough to settle the force in about 100 ns} 1350 160 0 0 0.2 0.2 {}
C {res.sym} 0 400 0 0 {name=Rladder_lower value="\{5k*rscale\}" m=1}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=tapmid}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=taplow}
T {equal to the upper step, so the force is symmetric} 90 360 0 0 0.2 0.2 {}
C {res.sym} 420 400 0 0 {name=Rladder_bottom value="\{12.5k*rscale\}" m=1}
C {lab_pin.sym} 420 370 0 1 {name=l19 lab=taplow}
C {lab_pin.sym} 420 430 0 1 {name=l20 lab=vss}
T {equal to the top, so the middle tap is vdd/2} 510 360 0 0 0.2 0.2 {}
C {nfet.sym} 840 400 0 0 {name=Nmid_vcp_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 370 0 1 {name=l21 lab=tapmid}
C {lab_pin.sym} 820 400 0 0 {name=l22 lab=preset}
C {lab_pin.sym} 860 430 0 1 {name=l23 lab=zerop}
C {lab_pin.sym} 860 400 0 1 {name=l24 lab=vss}
T {16 fins a side: under 1 kohm on at every tap and corner} 930 360 0 0 0.2 0.2 {}
C {pfet.sym} 1260 400 0 0 {name=Nmid_vcp_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1280 370 0 1 {name=l25 lab=tapmid}
C {lab_pin.sym} 1240 400 0 0 {name=l26 lab=presetb}
C {lab_pin.sym} 1280 430 0 1 {name=l27 lab=zerop}
C {lab_pin.sym} 1280 400 0 1 {name=l28 lab=vdd}
T {16 fins a side: under 1 kohm on at every tap and corner} 1350 360 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nmid_vcn_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=tapmid}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=zeron}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
T {16 fins a side: under 1 kohm on at every tap and corner} 90 560 0 0 0.2 0.2 {}
C {pfet.sym} 420 600 0 0 {name=Nmid_vcn_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 570 0 1 {name=l33 lab=tapmid}
C {lab_pin.sym} 400 600 0 0 {name=l34 lab=presetb}
C {lab_pin.sym} 440 630 0 1 {name=l35 lab=zeron}
C {lab_pin.sym} 440 600 0 1 {name=l36 lab=vdd}
T {16 fins a side: under 1 kohm on at every tap and corner} 510 560 0 0 0.2 0.2 {}
C {nfet.sym} 840 600 0 0 {name=Nup_vcp_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 570 0 1 {name=l37 lab=tapup}
C {lab_pin.sym} 820 600 0 0 {name=l38 lab=forcep}
C {lab_pin.sym} 860 630 0 1 {name=l39 lab=zerop}
C {lab_pin.sym} 860 600 0 1 {name=l40 lab=vss}
T {16 fins a side: under 1 kohm on at every tap and corner} 930 560 0 0 0.2 0.2 {}
C {pfet.sym} 1260 600 0 0 {name=Nup_vcp_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1280 570 0 1 {name=l41 lab=tapup}
C {lab_pin.sym} 1240 600 0 0 {name=l42 lab=forcepb}
C {lab_pin.sym} 1280 630 0 1 {name=l43 lab=zerop}
C {lab_pin.sym} 1280 600 0 1 {name=l44 lab=vdd}
T {16 fins a side: under 1 kohm on at every tap and corner} 1350 560 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Nlow_vcn_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 770 0 1 {name=l45 lab=taplow}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=forcep}
C {lab_pin.sym} 20 830 0 1 {name=l47 lab=zeron}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=vss}
T {16 fins a side: under 1 kohm on at every tap and corner} 90 760 0 0 0.2 0.2 {}
C {pfet.sym} 420 800 0 0 {name=Nlow_vcn_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 770 0 1 {name=l49 lab=taplow}
C {lab_pin.sym} 400 800 0 0 {name=l50 lab=forcepb}
C {lab_pin.sym} 440 830 0 1 {name=l51 lab=zeron}
C {lab_pin.sym} 440 800 0 1 {name=l52 lab=vdd}
T {16 fins a side: under 1 kohm on at every tap and corner} 510 760 0 0 0.2 0.2 {}
C {nfet.sym} 840 800 0 0 {name=Nlow_vcp_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 770 0 1 {name=l53 lab=taplow}
C {lab_pin.sym} 820 800 0 0 {name=l54 lab=forcen}
C {lab_pin.sym} 860 830 0 1 {name=l55 lab=zerop}
C {lab_pin.sym} 860 800 0 1 {name=l56 lab=vss}
T {16 fins a side: under 1 kohm on at every tap and corner} 930 760 0 0 0.2 0.2 {}
C {pfet.sym} 1260 800 0 0 {name=Nlow_vcp_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1280 770 0 1 {name=l57 lab=taplow}
C {lab_pin.sym} 1240 800 0 0 {name=l58 lab=forcenb}
C {lab_pin.sym} 1280 830 0 1 {name=l59 lab=zerop}
C {lab_pin.sym} 1280 800 0 1 {name=l60 lab=vdd}
T {16 fins a side: under 1 kohm on at every tap and corner} 1350 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Nup_vcn_n model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 970 0 1 {name=l61 lab=tapup}
C {lab_pin.sym} -20 1000 0 0 {name=l62 lab=forcen}
C {lab_pin.sym} 20 1030 0 1 {name=l63 lab=zeron}
C {lab_pin.sym} 20 1000 0 1 {name=l64 lab=vss}
T {16 fins a side: under 1 kohm on at every tap and corner} 90 960 0 0 0.2 0.2 {}
C {pfet.sym} 420 1000 0 0 {name=Nup_vcn_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 970 0 1 {name=l65 lab=tapup}
C {lab_pin.sym} 400 1000 0 0 {name=l66 lab=forcenb}
C {lab_pin.sym} 440 1030 0 1 {name=l67 lab=zeron}
C {lab_pin.sym} 440 1000 0 1 {name=l68 lab=vdd}
T {16 fins a side: under 1 kohm on at every tap and corner} 510 960 0 0 0.2 0.2 {}
C {nfet.sym} 840 1000 0 0 {name=Ninv_preset_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 970 0 1 {name=l69 lab=presetb}
C {lab_pin.sym} 820 1000 0 0 {name=l70 lab=preset}
C {lab_pin.sym} 860 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 860 1000 0 1 {name=l72 lab=vss}
T {two fins: drives two PMOS gates, no speed need} 930 960 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1000 0 0 {name=Ninv_preset_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 970 0 1 {name=l73 lab=presetb}
C {lab_pin.sym} 1240 1000 0 0 {name=l74 lab=preset}
C {lab_pin.sym} 1280 1030 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1280 1000 0 1 {name=l76 lab=vdd}
T {two fins: drives two PMOS gates, no speed need} 1350 960 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Ninv_forcep_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l77 lab=forcepb}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=forcep}
C {lab_pin.sym} 20 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l80 lab=vss}
T {two fins: drives two PMOS gates, no speed need} 90 1160 0 0 0.2 0.2 {}
C {pfet.sym} 420 1200 0 0 {name=Ninv_forcep_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1170 0 1 {name=l81 lab=forcepb}
C {lab_pin.sym} 400 1200 0 0 {name=l82 lab=forcep}
C {lab_pin.sym} 440 1230 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l84 lab=vdd}
T {two fins: drives two PMOS gates, no speed need} 510 1160 0 0 0.2 0.2 {}
C {nfet.sym} 840 1200 0 0 {name=Ninv_forcen_n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1170 0 1 {name=l85 lab=forcenb}
C {lab_pin.sym} 820 1200 0 0 {name=l86 lab=forcen}
C {lab_pin.sym} 860 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l88 lab=vss}
T {two fins: drives two PMOS gates, no speed need} 930 1160 0 0 0.2 0.2 {}
C {pfet.sym} 1260 1200 0 0 {name=Ninv_forcen_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1280 1170 0 1 {name=l89 lab=forcenb}
C {lab_pin.sym} 1240 1200 0 0 {name=l90 lab=forcen}
C {lab_pin.sym} 1280 1230 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1280 1200 0 1 {name=l92 lab=vdd}
T {two fins: drives two PMOS gates, no speed need} 1350 1160 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l93 lab=zerop}
C {lab_pin.sym} 0 1530 0 1 {name=l94 lab=vss}
C {capa.sym} 210 1500 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 210 1470 0 1 {name=l95 lab=zeron}
C {lab_pin.sym} 210 1530 0 1 {name=l96 lab=vss}
C {capa.sym} 420 1500 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 420 1470 0 1 {name=l97 lab=tapup}
C {lab_pin.sym} 420 1530 0 1 {name=l98 lab=vss}
C {capa.sym} 630 1500 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 630 1470 0 1 {name=l99 lab=tapmid}
C {lab_pin.sym} 630 1530 0 1 {name=l100 lab=vss}
C {capa.sym} 840 1500 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 840 1470 0 1 {name=l101 lab=taplow}
C {lab_pin.sym} 840 1530 0 1 {name=l102 lab=vss}
C {capa.sym} 1050 1500 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1050 1470 0 1 {name=l103 lab=presetb}
C {lab_pin.sym} 1050 1530 0 1 {name=l104 lab=vss}
C {capa.sym} 1260 1500 0 0 {name=Cw7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1260 1470 0 1 {name=l105 lab=forcepb}
C {lab_pin.sym} 1260 1530 0 1 {name=l106 lab=vss}
C {capa.sym} 1470 1500 0 0 {name=Cw8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1470 1470 0 1 {name=l107 lab=forcenb}
C {lab_pin.sym} 1470 1530 0 1 {name=l108 lab=vss}
C {capa.sym} 2400 200 0 0 {name=Cplate value="\{0.5p*cscale\}" m=1}
C {lab_pin.sym} 2400 170 0 1 {name=lplatetop lab=vcb}
C {lab_pin.sym} 2400 230 0 1 {name=lplatebottom lab=vss}
T {0.5 pF: the pump's edges couple about 0.6 fC into the lines each cycle, which would move the floating plate 30 mV} 2490 160 0 0 0.2 0.2 {}
