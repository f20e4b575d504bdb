v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=bias_switch}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=bias_cross}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=band_n0}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=band_n1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=band_n2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=band_n3}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=band_n4}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=vss}
C {nfet.sym} 600 0 0 0 {name=Ncross_p model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail_cross}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {6 fins: gm R 0.46 in band 0 and 0.17 in band 31 at dV = 0, slvt for tail headroom} 660 40 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=Ncross_n model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=tail_cross}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {pairs with Ncross_p} 960 40 0 0 0.2 0.2 {}
C {res.sym} 0 250 0 0 {name=Rload_p value="\{1131*rscale\}" m=1}
C {lab_pin.sym} 0 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 280 0 1 {name=l26 lab=outp}
T {base load, 0.28 V at 11 units of 22.5 uA} 60 290 0 0 0.2 0.2 {}
C {res.sym} 300 250 0 0 {name=Rload_n value="\{1131*rscale\}" m=1}
C {lab_pin.sym} 300 220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 300 280 0 1 {name=l28 lab=outn}
T {base load} 360 290 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=Cload_p value="\{77f*cscale\}" m=1}
C {lab_pin.sym} 600 220 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 600 280 0 1 {name=l30 lab=vss}
T {puts band 0 at dV = -0.25 V near 2.1 GHz at ff, so 2.4 GHz is reached with margin} 660 290 0 0 0.2 0.2 {}
C {capa.sym} 900 250 0 0 {name=Cload_n value="\{77f*cscale\}" m=1}
C {lab_pin.sym} 900 220 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 900 280 0 1 {name=l32 lab=vss}
T {matches Cload_p} 960 290 0 0 0.2 0.2 {}
C {res.sym} 1200 250 0 0 {name=Rleg0_p value="\{11.9k*rscale\}" m=1}
C {lab_pin.sym} 1200 220 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1200 280 0 1 {name=l34 lab=float0_p}
T {bit 0 leg floats between the outputs: 2 x 12.44k less the switch} 1260 290 0 0 0.2 0.2 {}
C {res.sym} 1500 250 0 0 {name=Rleg0_n value="\{11.9k*rscale\}" m=1}
C {lab_pin.sym} 1500 220 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1500 280 0 1 {name=l36 lab=float0_n}
T {half of the bit 0 leg} 1560 290 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=Nleg0 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=float0_p}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=band_n0}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=float0_n}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vdd}
T {8 fins: 1.1k at the output common mode, one switch serves both sides} 60 540 0 0 0.2 0.2 {}
C {pfet.sym} 300 500 0 0 {name=Nleg1_p model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 470 0 1 {name=l41 lab=leg1_p}
C {lab_pin.sym} 280 500 0 0 {name=l42 lab=band_n1}
C {lab_pin.sym} 320 530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=l44 lab=vdd}
T {16 fins: 7.1k/16 in series, so every leg keeps the same share of switch resistance} 360 540 0 0 0.2 0.2 {}
C {res.sym} 600 500 0 0 {name=Rleg1_p value="\{5.78k*rscale\}" m=1}
C {lab_pin.sym} 600 470 0 1 {name=l45 lab=leg1_p}
C {lab_pin.sym} 600 530 0 1 {name=l46 lab=outp}
T {12.44k/2 less the switch, 2 units of 22.5 uA at 0.28 V} 660 540 0 0 0.2 0.2 {}
C {pfet.sym} 900 500 0 0 {name=Nleg1_n model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 920 470 0 1 {name=l47 lab=leg1_n}
C {lab_pin.sym} 880 500 0 0 {name=l48 lab=band_n1}
C {lab_pin.sym} 920 530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 920 500 0 1 {name=l50 lab=vdd}
T {matches Nleg1_p} 960 540 0 0 0.2 0.2 {}
C {res.sym} 1200 500 0 0 {name=Rleg1_n value="\{5.78k*rscale\}" m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l51 lab=leg1_n}
C {lab_pin.sym} 1200 530 0 1 {name=l52 lab=outn}
T {matches Rleg1_p} 1260 540 0 0 0.2 0.2 {}
C {pfet.sym} 1500 500 0 0 {name=Nleg2_p model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1520 470 0 1 {name=l53 lab=leg2_p}
C {lab_pin.sym} 1480 500 0 0 {name=l54 lab=band_n2}
C {lab_pin.sym} 1520 530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 500 0 1 {name=l56 lab=vdd}
T {32 fins: 7.1k/32 in series, so every leg keeps the same share of switch resistance} 1560 540 0 0 0.2 0.2 {}
C {res.sym} 0 750 0 0 {name=Rleg2_p value="\{2.89k*rscale\}" m=1}
C {lab_pin.sym} 0 720 0 1 {name=l57 lab=leg2_p}
C {lab_pin.sym} 0 780 0 1 {name=l58 lab=outp}
T {12.44k/4 less the switch, 4 units of 22.5 uA at 0.28 V} 60 790 0 0 0.2 0.2 {}
C {pfet.sym} 300 750 0 0 {name=Nleg2_n model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 720 0 1 {name=l59 lab=leg2_n}
C {lab_pin.sym} 280 750 0 0 {name=l60 lab=band_n2}
C {lab_pin.sym} 320 780 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 750 0 1 {name=l62 lab=vdd}
T {matches Nleg2_p} 360 790 0 0 0.2 0.2 {}
C {res.sym} 600 750 0 0 {name=Rleg2_n value="\{2.89k*rscale\}" m=1}
C {lab_pin.sym} 600 720 0 1 {name=l63 lab=leg2_n}
C {lab_pin.sym} 600 780 0 1 {name=l64 lab=outn}
T {matches Rleg2_p} 660 790 0 0 0.2 0.2 {}
C {pfet.sym} 900 750 0 0 {name=Nleg3_p model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 920 720 0 1 {name=l65 lab=leg3_p}
C {lab_pin.sym} 880 750 0 0 {name=l66 lab=band_n3}
C {lab_pin.sym} 920 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 750 0 1 {name=l68 lab=vdd}
T {64 fins: 7.1k/64 in series, so every leg keeps the same share of switch resistance} 960 790 0 0 0.2 0.2 {}
C {res.sym} 1200 750 0 0 {name=Rleg3_p value="\{1.445k*rscale\}" m=1}
C {lab_pin.sym} 1200 720 0 1 {name=l69 lab=leg3_p}
C {lab_pin.sym} 1200 780 0 1 {name=l70 lab=outp}
T {12.44k/8 less the switch, 8 units of 22.5 uA at 0.28 V} 1260 790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 750 0 0 {name=Nleg3_n model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1520 720 0 1 {name=l71 lab=leg3_n}
C {lab_pin.sym} 1480 750 0 0 {name=l72 lab=band_n3}
C {lab_pin.sym} 1520 780 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1520 750 0 1 {name=l74 lab=vdd}
T {matches Nleg3_p} 1560 790 0 0 0.2 0.2 {}
C {res.sym} 0 1000 0 0 {name=Rleg3_n value="\{1.445k*rscale\}" m=1}
C {lab_pin.sym} 0 970 0 1 {name=l75 lab=leg3_n}
C {lab_pin.sym} 0 1030 0 1 {name=l76 lab=outn}
T {matches Rleg3_p} 60 1040 0 0 0.2 0.2 {}
C {pfet.sym} 300 1000 0 0 {name=Nleg4_p model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 320 970 0 1 {name=l77 lab=leg4_p}
C {lab_pin.sym} 280 1000 0 0 {name=l78 lab=band_n4}
C {lab_pin.sym} 320 1030 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 320 1000 0 1 {name=l80 lab=vdd}
T {128 fins: 7.1k/128 in series, so every leg keeps the same share of switch resistance} 360 1040 0 0 0.2 0.2 {}
C {res.sym} 600 1000 0 0 {name=Rleg4_p value="\{722*rscale\}" m=1}
C {lab_pin.sym} 600 970 0 1 {name=l81 lab=leg4_p}
C {lab_pin.sym} 600 1030 0 1 {name=l82 lab=outp}
T {12.44k/16 less the switch, 16 units of 22.5 uA at 0.28 V} 660 1040 0 0 0.2 0.2 {}
C {pfet.sym} 900 1000 0 0 {name=Nleg4_n model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 920 970 0 1 {name=l83 lab=leg4_n}
C {lab_pin.sym} 880 1000 0 0 {name=l84 lab=band_n4}
C {lab_pin.sym} 920 1030 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 1000 0 1 {name=l86 lab=vdd}
T {matches Nleg4_p} 960 1040 0 0 0.2 0.2 {}
C {res.sym} 1200 1000 0 0 {name=Rleg4_n value="\{722*rscale\}" m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l87 lab=leg4_n}
C {lab_pin.sym} 1200 1030 0 1 {name=l88 lab=outn}
T {matches Rleg4_p} 1260 1040 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=Cw_tail_switch value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1500 970 0 1 {name=l89 lab=tail_switch}
C {lab_pin.sym} 1500 1030 0 1 {name=l90 lab=vss}
C {capa.sym} 0 1250 0 0 {name=Cw_tail_cross value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1220 0 1 {name=l91 lab=tail_cross}
C {lab_pin.sym} 0 1280 0 1 {name=l92 lab=vss}
C {capa.sym} 300 1250 0 0 {name=Cw_float0_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 300 1220 0 1 {name=l93 lab=float0_p}
C {lab_pin.sym} 300 1280 0 1 {name=l94 lab=vss}
C {capa.sym} 600 1250 0 0 {name=Cw_float0_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1220 0 1 {name=l95 lab=float0_n}
C {lab_pin.sym} 600 1280 0 1 {name=l96 lab=vss}
C {capa.sym} 900 1250 0 0 {name=Cw_leg1_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 900 1220 0 1 {name=l97 lab=leg1_p}
C {lab_pin.sym} 900 1280 0 1 {name=l98 lab=vss}
C {capa.sym} 1200 1250 0 0 {name=Cw_leg1_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 1220 0 1 {name=l99 lab=leg1_n}
C {lab_pin.sym} 1200 1280 0 1 {name=l100 lab=vss}
C {capa.sym} 1500 1250 0 0 {name=Cw_leg2_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1500 1220 0 1 {name=l101 lab=leg2_p}
C {lab_pin.sym} 1500 1280 0 1 {name=l102 lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw_leg2_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l103 lab=leg2_n}
C {lab_pin.sym} 0 1530 0 1 {name=l104 lab=vss}
C {capa.sym} 300 1500 0 0 {name=Cw_leg3_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 300 1470 0 1 {name=l105 lab=leg3_p}
C {lab_pin.sym} 300 1530 0 1 {name=l106 lab=vss}
C {capa.sym} 600 1500 0 0 {name=Cw_leg3_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1470 0 1 {name=l107 lab=leg3_n}
C {lab_pin.sym} 600 1530 0 1 {name=l108 lab=vss}
C {capa.sym} 900 1500 0 0 {name=Cw_leg4_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 900 1470 0 1 {name=l109 lab=leg4_p}
C {lab_pin.sym} 900 1530 0 1 {name=l110 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=Cw_leg4_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l111 lab=leg4_n}
C {lab_pin.sym} 1200 1530 0 1 {name=l112 lab=vss}
C {nfet.sym} 0 2600 0 0 {name=Ntail_cross0 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 20 2570 0 1 {name=l300 lab=tail_cross}
C {lab_pin.sym} -20 2600 0 0 {name=l301 lab=bias_cross}
C {lab_pin.sym} 20 2630 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l303 lab=vss}
T {9 units of 12 fins, each with its own offset, for 18 x the 6-fin diode on bias_cross, 175 uA in band 12 at dV = 0} 60 2640 0 0 0.2 0.2 {}
C {nfet.sym} 300 2600 0 0 {name=Ntail_cross1 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 320 2570 0 1 {name=l304 lab=tail_cross}
C {lab_pin.sym} 280 2600 0 0 {name=l305 lab=bias_cross}
C {lab_pin.sym} 320 2630 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 320 2600 0 1 {name=l307 lab=vss}
T {no source resistor, because the diode on bias_cross has none and the ratio must hold in every band} 360 2640 0 0 0.2 0.2 {}
C {nfet.sym} 600 2600 0 0 {name=Ntail_cross2 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 620 2570 0 1 {name=l308 lab=tail_cross}
C {lab_pin.sym} 580 2600 0 0 {name=l309 lab=bias_cross}
C {lab_pin.sym} 620 2630 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l311 lab=vss}
C {nfet.sym} 900 2600 0 0 {name=Ntail_cross3 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 920 2570 0 1 {name=l312 lab=tail_cross}
C {lab_pin.sym} 880 2600 0 0 {name=l313 lab=bias_cross}
C {lab_pin.sym} 920 2630 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 920 2600 0 1 {name=l315 lab=vss}
C {nfet.sym} 1200 2600 0 0 {name=Ntail_cross4 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1220 2570 0 1 {name=l316 lab=tail_cross}
C {lab_pin.sym} 1180 2600 0 0 {name=l317 lab=bias_cross}
C {lab_pin.sym} 1220 2630 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l319 lab=vss}
C {nfet.sym} 1500 2600 0 0 {name=Ntail_cross5 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 1520 2570 0 1 {name=l320 lab=tail_cross}
C {lab_pin.sym} 1480 2600 0 0 {name=l321 lab=bias_cross}
C {lab_pin.sym} 1520 2630 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l323 lab=vss}
C {nfet.sym} 0 2900 0 0 {name=Ntail_cross6 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 20 2870 0 1 {name=l324 lab=tail_cross}
C {lab_pin.sym} -20 2900 0 0 {name=l325 lab=bias_cross}
C {lab_pin.sym} 20 2930 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 20 2900 0 1 {name=l327 lab=vss}
C {nfet.sym} 300 2900 0 0 {name=Ntail_cross7 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 320 2870 0 1 {name=l328 lab=tail_cross}
C {lab_pin.sym} 280 2900 0 0 {name=l329 lab=bias_cross}
C {lab_pin.sym} 320 2930 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 320 2900 0 1 {name=l331 lab=vss}
C {nfet.sym} 600 2900 0 0 {name=Ntail_cross8 model=nmos_slvt l=40n nfin=12}
C {lab_pin.sym} 620 2870 0 1 {name=l332 lab=tail_cross}
C {lab_pin.sym} 580 2900 0 0 {name=l333 lab=bias_cross}
C {lab_pin.sym} 620 2930 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 620 2900 0 1 {name=l335 lab=vss}
C {nfet.sym} 0 3300 0 0 {name=Nswitch_p0 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 20 3270 0 1 {name=l400 lab=outn}
C {lab_pin.sym} -20 3300 0 0 {name=l401 lab=inp}
C {lab_pin.sym} 20 3330 0 1 {name=l402 lab=tail_switch}
C {lab_pin.sym} 20 3300 0 1 {name=l403 lab=vss}
T {8 units of 20 fins a side, each with its own offset: under 2 uA a fin in band 12, gm/I near 22, so band 31 still swings 0.14 V at ss 125 C} 60 3340 0 0 0.2 0.2 {}
C {nfet.sym} 300 3300 0 0 {name=Nswitch_p1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 320 3270 0 1 {name=l404 lab=outn}
C {lab_pin.sym} 280 3300 0 0 {name=l405 lab=inp}
C {lab_pin.sym} 320 3330 0 1 {name=l406 lab=tail_switch}
C {lab_pin.sym} 320 3300 0 1 {name=l407 lab=vss}
C {nfet.sym} 600 3300 0 0 {name=Nswitch_p2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 620 3270 0 1 {name=l408 lab=outn}
C {lab_pin.sym} 580 3300 0 0 {name=l409 lab=inp}
C {lab_pin.sym} 620 3330 0 1 {name=l410 lab=tail_switch}
C {lab_pin.sym} 620 3300 0 1 {name=l411 lab=vss}
C {nfet.sym} 900 3300 0 0 {name=Nswitch_p3 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 920 3270 0 1 {name=l412 lab=outn}
C {lab_pin.sym} 880 3300 0 0 {name=l413 lab=inp}
C {lab_pin.sym} 920 3330 0 1 {name=l414 lab=tail_switch}
C {lab_pin.sym} 920 3300 0 1 {name=l415 lab=vss}
C {nfet.sym} 1200 3300 0 0 {name=Nswitch_p4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1220 3270 0 1 {name=l416 lab=outn}
C {lab_pin.sym} 1180 3300 0 0 {name=l417 lab=inp}
C {lab_pin.sym} 1220 3330 0 1 {name=l418 lab=tail_switch}
C {lab_pin.sym} 1220 3300 0 1 {name=l419 lab=vss}
C {nfet.sym} 1500 3300 0 0 {name=Nswitch_p5 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1520 3270 0 1 {name=l420 lab=outn}
C {lab_pin.sym} 1480 3300 0 0 {name=l421 lab=inp}
C {lab_pin.sym} 1520 3330 0 1 {name=l422 lab=tail_switch}
C {lab_pin.sym} 1520 3300 0 1 {name=l423 lab=vss}
C {nfet.sym} 1800 3300 0 0 {name=Nswitch_p6 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1820 3270 0 1 {name=l424 lab=outn}
C {lab_pin.sym} 1780 3300 0 0 {name=l425 lab=inp}
C {lab_pin.sym} 1820 3330 0 1 {name=l426 lab=tail_switch}
C {lab_pin.sym} 1820 3300 0 1 {name=l427 lab=vss}
C {nfet.sym} 2100 3300 0 0 {name=Nswitch_p7 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2120 3270 0 1 {name=l428 lab=outn}
C {lab_pin.sym} 2080 3300 0 0 {name=l429 lab=inp}
C {lab_pin.sym} 2120 3330 0 1 {name=l430 lab=tail_switch}
C {lab_pin.sym} 2120 3300 0 1 {name=l431 lab=vss}
C {nfet.sym} 0 3600 0 0 {name=Nswitch_n0 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 20 3570 0 1 {name=l432 lab=outp}
C {lab_pin.sym} -20 3600 0 0 {name=l433 lab=inn}
C {lab_pin.sym} 20 3630 0 1 {name=l434 lab=tail_switch}
C {lab_pin.sym} 20 3600 0 1 {name=l435 lab=vss}
T {pairs with Nswitch_p} 60 3640 0 0 0.2 0.2 {}
C {nfet.sym} 300 3600 0 0 {name=Nswitch_n1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 320 3570 0 1 {name=l436 lab=outp}
C {lab_pin.sym} 280 3600 0 0 {name=l437 lab=inn}
C {lab_pin.sym} 320 3630 0 1 {name=l438 lab=tail_switch}
C {lab_pin.sym} 320 3600 0 1 {name=l439 lab=vss}
C {nfet.sym} 600 3600 0 0 {name=Nswitch_n2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 620 3570 0 1 {name=l440 lab=outp}
C {lab_pin.sym} 580 3600 0 0 {name=l441 lab=inn}
C {lab_pin.sym} 620 3630 0 1 {name=l442 lab=tail_switch}
C {lab_pin.sym} 620 3600 0 1 {name=l443 lab=vss}
C {nfet.sym} 900 3600 0 0 {name=Nswitch_n3 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 920 3570 0 1 {name=l444 lab=outp}
C {lab_pin.sym} 880 3600 0 0 {name=l445 lab=inn}
C {lab_pin.sym} 920 3630 0 1 {name=l446 lab=tail_switch}
C {lab_pin.sym} 920 3600 0 1 {name=l447 lab=vss}
C {nfet.sym} 1200 3600 0 0 {name=Nswitch_n4 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1220 3570 0 1 {name=l448 lab=outp}
C {lab_pin.sym} 1180 3600 0 0 {name=l449 lab=inn}
C {lab_pin.sym} 1220 3630 0 1 {name=l450 lab=tail_switch}
C {lab_pin.sym} 1220 3600 0 1 {name=l451 lab=vss}
C {nfet.sym} 1500 3600 0 0 {name=Nswitch_n5 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1520 3570 0 1 {name=l452 lab=outp}
C {lab_pin.sym} 1480 3600 0 0 {name=l453 lab=inn}
C {lab_pin.sym} 1520 3630 0 1 {name=l454 lab=tail_switch}
C {lab_pin.sym} 1520 3600 0 1 {name=l455 lab=vss}
C {nfet.sym} 1800 3600 0 0 {name=Nswitch_n6 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1820 3570 0 1 {name=l456 lab=outp}
C {lab_pin.sym} 1780 3600 0 0 {name=l457 lab=inn}
C {lab_pin.sym} 1820 3630 0 1 {name=l458 lab=tail_switch}
C {lab_pin.sym} 1820 3600 0 1 {name=l459 lab=vss}
C {nfet.sym} 2100 3600 0 0 {name=Nswitch_n7 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2120 3570 0 1 {name=l460 lab=outp}
C {lab_pin.sym} 2080 3600 0 0 {name=l461 lab=inn}
C {lab_pin.sym} 2120 3630 0 1 {name=l462 lab=tail_switch}
C {lab_pin.sym} 2120 3600 0 1 {name=l463 lab=vss}
C {nfet.sym} 0 4000 0 0 {name=Ntail_switch0 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 20 3970 0 1 {name=l500 lab=tail_switch}
C {lab_pin.sym} -20 4000 0 0 {name=l501 lab=bias_switch}
C {lab_pin.sym} 20 4030 0 1 {name=l502 lab=tail_source0}
C {lab_pin.sym} 20 4000 0 1 {name=l503 lab=vss}
T {12 units of 21 fins, each with its own offset, for 18 x the 14-fin diode on bias_switch} 60 4040 0 0 0.2 0.2 {}
C {res.sym} 0 4250 0 0 {name=Rtail_switch0 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 0 4220 0 1 {name=l504 lab=tail_source0}
C {lab_pin.sym} 0 4280 0 1 {name=l505 lab=vss}
T {480 ohm, 40 ohm for the whole tail: gm R near 0.45 and a 15 mV drop in band 11 at tt, 53 mV in band 31 at ff} 60 4290 0 0 0.2 0.2 {}
C {capa.sym} 0 4500 0 0 {name=Cw_tail_source0 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 4470 0 1 {name=l506 lab=tail_source0}
C {lab_pin.sym} 0 4530 0 1 {name=l507 lab=vss}
C {nfet.sym} 300 4000 0 0 {name=Ntail_switch1 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 320 3970 0 1 {name=l508 lab=tail_switch}
C {lab_pin.sym} 280 4000 0 0 {name=l509 lab=bias_switch}
C {lab_pin.sym} 320 4030 0 1 {name=l510 lab=tail_source1}
C {lab_pin.sym} 320 4000 0 1 {name=l511 lab=vss}
C {res.sym} 300 4250 0 0 {name=Rtail_switch1 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 300 4220 0 1 {name=l512 lab=tail_source1}
C {lab_pin.sym} 300 4280 0 1 {name=l513 lab=vss}
C {capa.sym} 300 4500 0 0 {name=Cw_tail_source1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 300 4470 0 1 {name=l514 lab=tail_source1}
C {lab_pin.sym} 300 4530 0 1 {name=l515 lab=vss}
C {nfet.sym} 600 4000 0 0 {name=Ntail_switch2 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 620 3970 0 1 {name=l516 lab=tail_switch}
C {lab_pin.sym} 580 4000 0 0 {name=l517 lab=bias_switch}
C {lab_pin.sym} 620 4030 0 1 {name=l518 lab=tail_source2}
C {lab_pin.sym} 620 4000 0 1 {name=l519 lab=vss}
C {res.sym} 600 4250 0 0 {name=Rtail_switch2 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 600 4220 0 1 {name=l520 lab=tail_source2}
C {lab_pin.sym} 600 4280 0 1 {name=l521 lab=vss}
C {capa.sym} 600 4500 0 0 {name=Cw_tail_source2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 4470 0 1 {name=l522 lab=tail_source2}
C {lab_pin.sym} 600 4530 0 1 {name=l523 lab=vss}
C {nfet.sym} 900 4000 0 0 {name=Ntail_switch3 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 920 3970 0 1 {name=l524 lab=tail_switch}
C {lab_pin.sym} 880 4000 0 0 {name=l525 lab=bias_switch}
C {lab_pin.sym} 920 4030 0 1 {name=l526 lab=tail_source3}
C {lab_pin.sym} 920 4000 0 1 {name=l527 lab=vss}
C {res.sym} 900 4250 0 0 {name=Rtail_switch3 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 900 4220 0 1 {name=l528 lab=tail_source3}
C {lab_pin.sym} 900 4280 0 1 {name=l529 lab=vss}
C {capa.sym} 900 4500 0 0 {name=Cw_tail_source3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 900 4470 0 1 {name=l530 lab=tail_source3}
C {lab_pin.sym} 900 4530 0 1 {name=l531 lab=vss}
C {nfet.sym} 1200 4000 0 0 {name=Ntail_switch4 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 1220 3970 0 1 {name=l532 lab=tail_switch}
C {lab_pin.sym} 1180 4000 0 0 {name=l533 lab=bias_switch}
C {lab_pin.sym} 1220 4030 0 1 {name=l534 lab=tail_source4}
C {lab_pin.sym} 1220 4000 0 1 {name=l535 lab=vss}
C {res.sym} 1200 4250 0 0 {name=Rtail_switch4 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 1200 4220 0 1 {name=l536 lab=tail_source4}
C {lab_pin.sym} 1200 4280 0 1 {name=l537 lab=vss}
C {capa.sym} 1200 4500 0 0 {name=Cw_tail_source4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 4470 0 1 {name=l538 lab=tail_source4}
C {lab_pin.sym} 1200 4530 0 1 {name=l539 lab=vss}
C {nfet.sym} 1500 4000 0 0 {name=Ntail_switch5 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 1520 3970 0 1 {name=l540 lab=tail_switch}
C {lab_pin.sym} 1480 4000 0 0 {name=l541 lab=bias_switch}
C {lab_pin.sym} 1520 4030 0 1 {name=l542 lab=tail_source5}
C {lab_pin.sym} 1520 4000 0 1 {name=l543 lab=vss}
C {res.sym} 1500 4250 0 0 {name=Rtail_switch5 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 1500 4220 0 1 {name=l544 lab=tail_source5}
C {lab_pin.sym} 1500 4280 0 1 {name=l545 lab=vss}
C {capa.sym} 1500 4500 0 0 {name=Cw_tail_source5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1500 4470 0 1 {name=l546 lab=tail_source5}
C {lab_pin.sym} 1500 4530 0 1 {name=l547 lab=vss}
C {nfet.sym} 0 4900 0 0 {name=Ntail_switch6 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 20 4870 0 1 {name=l548 lab=tail_switch}
C {lab_pin.sym} -20 4900 0 0 {name=l549 lab=bias_switch}
C {lab_pin.sym} 20 4930 0 1 {name=l550 lab=tail_source6}
C {lab_pin.sym} 20 4900 0 1 {name=l551 lab=vss}
C {res.sym} 0 5150 0 0 {name=Rtail_switch6 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 0 5120 0 1 {name=l552 lab=tail_source6}
C {lab_pin.sym} 0 5180 0 1 {name=l553 lab=vss}
C {capa.sym} 0 5400 0 0 {name=Cw_tail_source6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 5370 0 1 {name=l554 lab=tail_source6}
C {lab_pin.sym} 0 5430 0 1 {name=l555 lab=vss}
C {nfet.sym} 300 4900 0 0 {name=Ntail_switch7 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 320 4870 0 1 {name=l556 lab=tail_switch}
C {lab_pin.sym} 280 4900 0 0 {name=l557 lab=bias_switch}
C {lab_pin.sym} 320 4930 0 1 {name=l558 lab=tail_source7}
C {lab_pin.sym} 320 4900 0 1 {name=l559 lab=vss}
C {res.sym} 300 5150 0 0 {name=Rtail_switch7 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 300 5120 0 1 {name=l560 lab=tail_source7}
C {lab_pin.sym} 300 5180 0 1 {name=l561 lab=vss}
C {capa.sym} 300 5400 0 0 {name=Cw_tail_source7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 300 5370 0 1 {name=l562 lab=tail_source7}
C {lab_pin.sym} 300 5430 0 1 {name=l563 lab=vss}
C {nfet.sym} 600 4900 0 0 {name=Ntail_switch8 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 620 4870 0 1 {name=l564 lab=tail_switch}
C {lab_pin.sym} 580 4900 0 0 {name=l565 lab=bias_switch}
C {lab_pin.sym} 620 4930 0 1 {name=l566 lab=tail_source8}
C {lab_pin.sym} 620 4900 0 1 {name=l567 lab=vss}
C {res.sym} 600 5150 0 0 {name=Rtail_switch8 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 600 5120 0 1 {name=l568 lab=tail_source8}
C {lab_pin.sym} 600 5180 0 1 {name=l569 lab=vss}
C {capa.sym} 600 5400 0 0 {name=Cw_tail_source8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 5370 0 1 {name=l570 lab=tail_source8}
C {lab_pin.sym} 600 5430 0 1 {name=l571 lab=vss}
C {nfet.sym} 900 4900 0 0 {name=Ntail_switch9 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 920 4870 0 1 {name=l572 lab=tail_switch}
C {lab_pin.sym} 880 4900 0 0 {name=l573 lab=bias_switch}
C {lab_pin.sym} 920 4930 0 1 {name=l574 lab=tail_source9}
C {lab_pin.sym} 920 4900 0 1 {name=l575 lab=vss}
C {res.sym} 900 5150 0 0 {name=Rtail_switch9 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 900 5120 0 1 {name=l576 lab=tail_source9}
C {lab_pin.sym} 900 5180 0 1 {name=l577 lab=vss}
C {capa.sym} 900 5400 0 0 {name=Cw_tail_source9 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 900 5370 0 1 {name=l578 lab=tail_source9}
C {lab_pin.sym} 900 5430 0 1 {name=l579 lab=vss}
C {nfet.sym} 1200 4900 0 0 {name=Ntail_switch10 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 1220 4870 0 1 {name=l580 lab=tail_switch}
C {lab_pin.sym} 1180 4900 0 0 {name=l581 lab=bias_switch}
C {lab_pin.sym} 1220 4930 0 1 {name=l582 lab=tail_source10}
C {lab_pin.sym} 1220 4900 0 1 {name=l583 lab=vss}
C {res.sym} 1200 5150 0 0 {name=Rtail_switch10 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 1200 5120 0 1 {name=l584 lab=tail_source10}
C {lab_pin.sym} 1200 5180 0 1 {name=l585 lab=vss}
C {capa.sym} 1200 5400 0 0 {name=Cw_tail_source10 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 5370 0 1 {name=l586 lab=tail_source10}
C {lab_pin.sym} 1200 5430 0 1 {name=l587 lab=vss}
C {nfet.sym} 1500 4900 0 0 {name=Ntail_switch11 model=nmos_slvt l=40n nfin=21}
C {lab_pin.sym} 1520 4870 0 1 {name=l588 lab=tail_switch}
C {lab_pin.sym} 1480 4900 0 0 {name=l589 lab=bias_switch}
C {lab_pin.sym} 1520 4930 0 1 {name=l590 lab=tail_source11}
C {lab_pin.sym} 1520 4900 0 1 {name=l591 lab=vss}
C {res.sym} 1500 5150 0 0 {name=Rtail_switch11 value="\{480*rscale\}" m=1}
C {lab_pin.sym} 1500 5120 0 1 {name=l592 lab=tail_source11}
C {lab_pin.sym} 1500 5180 0 1 {name=l593 lab=vss}
C {capa.sym} 1500 5400 0 0 {name=Cw_tail_source11 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1500 5370 0 1 {name=l594 lab=tail_source11}
C {lab_pin.sym} 1500 5430 0 1 {name=l595 lab=vss}
