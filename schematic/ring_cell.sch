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
C {nfet.sym} 0 0 0 0 {name=Nswitch_p model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail_switch}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {160 fins: under 2 uA a fin in band 12, gm/I near 22, so band 31 still swings 0.14 V at ss 125 C} 60 40 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=Nswitch_n model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail_switch}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {pairs with Nswitch_p} 360 40 0 0 0.2 0.2 {}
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
C {nfet.sym} 1500 0 0 0 {name=Ntail_cross model=nmos_slvt l=40n nfin=108}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=tail_cross}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=bias_cross}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {18 x the 6-fin diode on bias_cross, 175 uA in band 12 at dV = 0} 1560 40 0 0 0.2 0.2 {}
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
C {nfet.sym} 0 1750 0 0 {name=Ntail_switch0 model=nmos_slvt l=40n nfin=63}
C {lab_pin.sym} 20 1720 0 1 {name=l200 lab=tail_switch}
C {lab_pin.sym} -20 1750 0 0 {name=l201 lab=bias_switch}
C {lab_pin.sym} 20 1780 0 1 {name=l202 lab=tail_source0}
C {lab_pin.sym} 20 1750 0 1 {name=l203 lab=vss}
T {four 63-fin units, each with its own offset, for 18 x the 14-fin diode on bias_switch} 60 1790 0 0 0.2 0.2 {}
C {res.sym} 0 2000 0 0 {name=Rtail_switch0 value="\{160*rscale\}" m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l204 lab=tail_source0}
C {lab_pin.sym} 0 2030 0 1 {name=l205 lab=vss}
T {gm R near 0.45 in band 11 at tt, so one unit's 15 mV moves the stage delay 0.7 x as much; 53 mV at ff in band 31} 60 2040 0 0 0.2 0.2 {}
C {capa.sym} 0 2250 0 0 {name=Cw_tail_source0 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 2220 0 1 {name=l206 lab=tail_source0}
C {lab_pin.sym} 0 2280 0 1 {name=l207 lab=vss}
C {nfet.sym} 300 1750 0 0 {name=Ntail_switch1 model=nmos_slvt l=40n nfin=63}
C {lab_pin.sym} 320 1720 0 1 {name=l208 lab=tail_switch}
C {lab_pin.sym} 280 1750 0 0 {name=l209 lab=bias_switch}
C {lab_pin.sym} 320 1780 0 1 {name=l210 lab=tail_source1}
C {lab_pin.sym} 320 1750 0 1 {name=l211 lab=vss}
C {res.sym} 300 2000 0 0 {name=Rtail_switch1 value="\{160*rscale\}" m=1}
C {lab_pin.sym} 300 1970 0 1 {name=l212 lab=tail_source1}
C {lab_pin.sym} 300 2030 0 1 {name=l213 lab=vss}
C {capa.sym} 300 2250 0 0 {name=Cw_tail_source1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 300 2220 0 1 {name=l214 lab=tail_source1}
C {lab_pin.sym} 300 2280 0 1 {name=l215 lab=vss}
C {nfet.sym} 600 1750 0 0 {name=Ntail_switch2 model=nmos_slvt l=40n nfin=63}
C {lab_pin.sym} 620 1720 0 1 {name=l216 lab=tail_switch}
C {lab_pin.sym} 580 1750 0 0 {name=l217 lab=bias_switch}
C {lab_pin.sym} 620 1780 0 1 {name=l218 lab=tail_source2}
C {lab_pin.sym} 620 1750 0 1 {name=l219 lab=vss}
C {res.sym} 600 2000 0 0 {name=Rtail_switch2 value="\{160*rscale\}" m=1}
C {lab_pin.sym} 600 1970 0 1 {name=l220 lab=tail_source2}
C {lab_pin.sym} 600 2030 0 1 {name=l221 lab=vss}
C {capa.sym} 600 2250 0 0 {name=Cw_tail_source2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2220 0 1 {name=l222 lab=tail_source2}
C {lab_pin.sym} 600 2280 0 1 {name=l223 lab=vss}
C {nfet.sym} 900 1750 0 0 {name=Ntail_switch3 model=nmos_slvt l=40n nfin=63}
C {lab_pin.sym} 920 1720 0 1 {name=l224 lab=tail_switch}
C {lab_pin.sym} 880 1750 0 0 {name=l225 lab=bias_switch}
C {lab_pin.sym} 920 1780 0 1 {name=l226 lab=tail_source3}
C {lab_pin.sym} 920 1750 0 1 {name=l227 lab=vss}
C {res.sym} 900 2000 0 0 {name=Rtail_switch3 value="\{160*rscale\}" m=1}
C {lab_pin.sym} 900 1970 0 1 {name=l228 lab=tail_source3}
C {lab_pin.sym} 900 2030 0 1 {name=l229 lab=vss}
C {capa.sym} 900 2250 0 0 {name=Cw_tail_source3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 900 2220 0 1 {name=l230 lab=tail_source3}
C {lab_pin.sym} 900 2280 0 1 {name=l231 lab=vss}
