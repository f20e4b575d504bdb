v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vcp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=vcn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=b0}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=b1}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=b2}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=b4}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=ibring}
C {opin.sym} -400 -360 0 0 {name=p9 lab=bias_switch}
C {opin.sym} -400 -330 0 0 {name=p10 lab=bias_cross}
C {opin.sym} -400 -300 0 0 {name=p11 lab=band_n0}
C {opin.sym} -400 -270 0 0 {name=p12 lab=band_n1}
C {opin.sym} -400 -240 0 0 {name=p13 lab=band_n2}
C {opin.sym} -400 -210 0 0 {name=p14 lab=band_n3}
C {opin.sym} -400 -180 0 0 {name=p15 lab=band_n4}
C {iopin.sym} -400 -150 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nreference model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibring}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibring}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {16 fins: ends the 40 uA ibring at 2.5 uA a fin} 60 40 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=Nbase model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibring}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=base_source}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {11 units of 2.5 uA, the band 0 current, low enough for band 0 to reach below 2.4 GHz at ff} 360 40 0 0 0.2 0.2 {}
C {res.sym} 600 0 0 0 {name=Rbase value="\{61*rscale\}" m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=base_source}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
T {gives the base the 1.7 mV drop that the enable switches give the units} 660 40 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=Nunit0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ibring}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=band_n0}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
T {1 unit of 2.5 uA, off when band_n0 is high} 960 40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=Nunit1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=ibring}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=band_n1}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {2 units of 2.5 uA, off when band_n1 is high} 1260 40 0 0 0.2 0.2 {}
C {nfet.sym} 1500 0 0 0 {name=Nunit2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=ibring}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=band_n2}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vss}
T {4 units of 2.5 uA, off when band_n2 is high} 1560 40 0 0 0.2 0.2 {}
C {nfet.sym} 0 250 0 0 {name=Nunit3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=ibring}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=band_n3}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vss}
T {8 units of 2.5 uA, off when band_n3 is high} 60 290 0 0 0.2 0.2 {}
C {nfet.sym} 300 250 0 0 {name=Nunit4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 220 0 1 {name=l27 lab=mirror}
C {lab_pin.sym} 280 250 0 0 {name=l28 lab=ibring}
C {lab_pin.sym} 320 280 0 1 {name=l29 lab=band_n4}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=vss}
T {16 units of 2.5 uA, off when band_n4 is high} 360 290 0 0 0.2 0.2 {}
C {nfet.sym} 600 250 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 220 0 1 {name=l31 lab=band_n0}
C {lab_pin.sym} 580 250 0 0 {name=l32 lab=b0}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=vss}
T {12 fins: 1.7 mV under unit 0 with its pull-up current, the same for every bit} 660 290 0 0 0.2 0.2 {}
C {nfet.sym} 900 250 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=band_n1}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=b1}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=vss}
T {24 fins: 1.7 mV under unit 1 with its pull-up current, the same for every bit} 960 290 0 0 0.2 0.2 {}
C {nfet.sym} 1200 250 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=band_n2}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=b2}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vss}
T {48 fins: 1.7 mV under unit 2 with its pull-up current, the same for every bit} 1260 290 0 0 0.2 0.2 {}
C {nfet.sym} 1500 250 0 0 {name=Nswitch3 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1520 220 0 1 {name=l43 lab=band_n3}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=b3}
C {lab_pin.sym} 1520 280 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=vss}
T {96 fins: 1.7 mV under unit 3 with its pull-up current, the same for every bit} 1560 290 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=Nswitch4 model=nmos_lvt l=20n nfin=192}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=band_n4}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=b4}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=vss}
T {192 fins: 1.7 mV under unit 4 with its pull-up current, the same for every bit} 60 540 0 0 0.2 0.2 {}
C {res.sym} 300 500 0 0 {name=Rpull0 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 300 470 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=band_n0}
T {1.75 uA, 30 x the leakage of Nswitch0 at 125 C, in step with the unit so every bit keeps the same drop} 360 540 0 0 0.2 0.2 {}
C {res.sym} 600 500 0 0 {name=Rpull1 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 600 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 530 0 1 {name=l54 lab=band_n1}
T {3.5 uA, 30 x the leakage of Nswitch1 at 125 C, in step with the unit so every bit keeps the same drop} 660 540 0 0 0.2 0.2 {}
C {res.sym} 900 500 0 0 {name=Rpull2 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 900 530 0 1 {name=l56 lab=band_n2}
T {7 uA, 30 x the leakage of Nswitch2 at 125 C, in step with the unit so every bit keeps the same drop} 960 540 0 0 0.2 0.2 {}
C {res.sym} 1200 500 0 0 {name=Rpull3 value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1200 530 0 1 {name=l58 lab=band_n3}
T {14 uA, 30 x the leakage of Nswitch3 at 125 C, in step with the unit so every bit keeps the same drop} 1260 540 0 0 0.2 0.2 {}
C {res.sym} 1500 500 0 0 {name=Rpull4 value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 1500 470 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1500 530 0 1 {name=l60 lab=band_n4}
T {28 uA, 30 x the leakage of Nswitch4 at 125 C, in step with the unit so every bit keeps the same drop} 1560 540 0 0 0.2 0.2 {}
C {pfet.sym} 0 750 0 0 {name=Nmirror model=pmos_lvt l=40n nfin=40}
C {lab_pin.sym} 20 720 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 20 780 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l64 lab=vdd}
T {40 fins at 40 nm: 28 to 105 uA of band current from band 0 to 31} 60 790 0 0 0.2 0.2 {}
C {pfet.sym} 300 750 0 0 {name=Nsource_a model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 320 720 0 1 {name=l65 lab=source_a}
C {lab_pin.sym} 280 750 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 320 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 320 750 0 1 {name=l68 lab=vdd}
T {0.05 of the band current, all that the steering can take from the switching side} 360 790 0 0 0.2 0.2 {}
C {pfet.sym} 600 750 0 0 {name=Nsource_b model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 620 720 0 1 {name=l69 lab=source_b}
C {lab_pin.sym} 580 750 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 620 780 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 750 0 1 {name=l72 lab=vdd}
T {0.125 of the band current to the cross-coupled side} 660 790 0 0 0.2 0.2 {}
C {res.sym} 900 750 0 0 {name=Rdegeneration value="\{110k*rscale\}" m=1}
C {lab_pin.sym} 900 720 0 1 {name=l73 lab=source_a}
C {lab_pin.sym} 900 780 0 1 {name=l74 lab=source_b}
T {band 0 share of the steering conductance; each band bit adds its own leg below} 960 790 0 0 0.2 0.2 {}
C {pfet.sym} 1200 750 0 0 {name=Nsteer_a model=pmos_slvt l=20n nfin=192}
C {lab_pin.sym} 1220 720 0 1 {name=l75 lab=bias_switch}
C {lab_pin.sym} 1180 750 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1220 780 0 1 {name=l77 lab=source_a}
C {lab_pin.sym} 1220 750 0 1 {name=l78 lab=vdd}
T {192 fins slvt: VSG about 0.13 V at tt, headroom at VCM with the input 0.125 V high} 1260 790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 750 0 0 {name=Nsteer_b model=pmos_slvt l=20n nfin=192}
C {lab_pin.sym} 1520 720 0 1 {name=l79 lab=bias_cross}
C {lab_pin.sym} 1480 750 0 0 {name=l80 lab=vcp}
C {lab_pin.sym} 1520 780 0 1 {name=l81 lab=source_b}
C {lab_pin.sym} 1520 750 0 1 {name=l82 lab=vdd}
T {matches Nsteer_a, vcp high takes current from the cross-coupled side} 1560 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=Ndiode_switch model=nmos_slvt l=40n nfin=14}
C {lab_pin.sym} 20 970 0 1 {name=l83 lab=bias_switch}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=bias_switch}
C {lab_pin.sym} 20 1030 0 1 {name=l85 lab=diode_source}
C {lab_pin.sym} 20 1000 0 1 {name=l86 lab=vss}
T {14 fins and 720 ohm, so each 63-fin, 160 ohm cell tail unit carries 4.5 x its current} 60 1040 0 0 0.2 0.2 {}
C {nfet.sym} 300 1000 0 0 {name=Ndiode_cross model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 320 970 0 1 {name=l87 lab=bias_cross}
C {lab_pin.sym} 280 1000 0 0 {name=l88 lab=bias_cross}
C {lab_pin.sym} 320 1030 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l90 lab=vss}
T {6 fins to match the cell tails at 18 x} 360 1040 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=Cline_switch value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 600 970 0 1 {name=l91 lab=bias_switch}
C {lab_pin.sym} 600 1030 0 1 {name=l92 lab=vss}
T {filters diode noise on the tail line} 660 1040 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=Cline_cross value="\{100f*cscale\}" m=1}
C {lab_pin.sym} 900 970 0 1 {name=l93 lab=bias_cross}
C {lab_pin.sym} 900 1030 0 1 {name=l94 lab=vss}
T {filters diode noise on the tail line} 960 1040 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=Cw_mirror value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 970 0 1 {name=l95 lab=mirror}
C {lab_pin.sym} 1200 1030 0 1 {name=l96 lab=vss}
C {capa.sym} 1500 1000 0 0 {name=Cw_base_source value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1500 970 0 1 {name=l97 lab=base_source}
C {lab_pin.sym} 1500 1030 0 1 {name=l98 lab=vss}
C {capa.sym} 0 1250 0 0 {name=Cw_source_a value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1220 0 1 {name=l99 lab=source_a}
C {lab_pin.sym} 0 1280 0 1 {name=l100 lab=vss}
C {capa.sym} 300 1250 0 0 {name=Cw_source_b value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 300 1220 0 1 {name=l101 lab=source_b}
C {lab_pin.sym} 300 1280 0 1 {name=l102 lab=vss}
C {pfet.sym} 0 1500 0 0 {name=Nfixed model=pmos_lvt l=40n nfin=13}
C {lab_pin.sym} 20 1470 0 1 {name=l200 lab=bias_switch}
C {lab_pin.sym} -20 1500 0 0 {name=l201 lab=mirror}
C {lab_pin.sym} 20 1530 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l203 lab=vdd}
T {0.325 of the band current straight to the switching side, so a starved Nsteer_a at ss and -40 C cannot stall the ring} 60 1540 0 0 0.2 0.2 {}
C {res.sym} 300 1500 0 0 {name=Rdiode_switch value="\{720*rscale\}" m=1}
C {lab_pin.sym} 300 1470 0 1 {name=l204 lab=diode_source}
C {lab_pin.sym} 300 1530 0 1 {name=l205 lab=vss}
C {capa.sym} 600 1500 0 0 {name=Cw_diode_source value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1470 0 1 {name=l206 lab=diode_source}
C {lab_pin.sym} 600 1530 0 1 {name=l207 lab=vss}
C {res.sym} 0 1750 0 0 {name=Rdeg0 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 0 1720 0 1 {name=l208 lab=source_a}
C {lab_pin.sym} 0 1780 0 1 {name=l209 lab=deg0}
T {each unit of band current adds 2.5 uS of steering, so every band spans a similar share of its frequency} 60 1790 0 0 0.2 0.2 {}
C {pfet.sym} 300 1750 0 0 {name=Ndeg0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1720 0 1 {name=l210 lab=source_b}
C {lab_pin.sym} 280 1750 0 0 {name=l211 lab=band_n0}
C {lab_pin.sym} 320 1780 0 1 {name=l212 lab=deg0}
C {lab_pin.sym} 320 1750 0 1 {name=l213 lab=vdd}
T {on with its band bit, about 1% of its leg resistance} 360 1790 0 0 0.2 0.2 {}
C {capa.sym} 600 1750 0 0 {name=Cw_deg0 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1720 0 1 {name=l214 lab=deg0}
C {lab_pin.sym} 600 1780 0 1 {name=l215 lab=vss}
C {res.sym} 0 2000 0 0 {name=Rdeg1 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l216 lab=source_a}
C {lab_pin.sym} 0 2030 0 1 {name=l217 lab=deg1}
C {pfet.sym} 300 2000 0 0 {name=Ndeg1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 320 1970 0 1 {name=l218 lab=source_b}
C {lab_pin.sym} 280 2000 0 0 {name=l219 lab=band_n1}
C {lab_pin.sym} 320 2030 0 1 {name=l220 lab=deg1}
C {lab_pin.sym} 320 2000 0 1 {name=l221 lab=vdd}
C {capa.sym} 600 2000 0 0 {name=Cw_deg1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1970 0 1 {name=l222 lab=deg1}
C {lab_pin.sym} 600 2030 0 1 {name=l223 lab=vss}
C {res.sym} 0 2250 0 0 {name=Rdeg2 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 0 2220 0 1 {name=l224 lab=source_a}
C {lab_pin.sym} 0 2280 0 1 {name=l225 lab=deg2}
C {pfet.sym} 300 2250 0 0 {name=Ndeg2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 2220 0 1 {name=l226 lab=source_b}
C {lab_pin.sym} 280 2250 0 0 {name=l227 lab=band_n2}
C {lab_pin.sym} 320 2280 0 1 {name=l228 lab=deg2}
C {lab_pin.sym} 320 2250 0 1 {name=l229 lab=vdd}
C {capa.sym} 600 2250 0 0 {name=Cw_deg2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2220 0 1 {name=l230 lab=deg2}
C {lab_pin.sym} 600 2280 0 1 {name=l231 lab=vss}
C {res.sym} 0 2500 0 0 {name=Rdeg3 value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 0 2470 0 1 {name=l232 lab=source_a}
C {lab_pin.sym} 0 2530 0 1 {name=l233 lab=deg3}
C {pfet.sym} 300 2500 0 0 {name=Ndeg3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 2470 0 1 {name=l234 lab=source_b}
C {lab_pin.sym} 280 2500 0 0 {name=l235 lab=band_n3}
C {lab_pin.sym} 320 2530 0 1 {name=l236 lab=deg3}
C {lab_pin.sym} 320 2500 0 1 {name=l237 lab=vdd}
C {capa.sym} 600 2500 0 0 {name=Cw_deg3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2470 0 1 {name=l238 lab=deg3}
C {lab_pin.sym} 600 2530 0 1 {name=l239 lab=vss}
C {res.sym} 0 2750 0 0 {name=Rdeg4 value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 0 2720 0 1 {name=l240 lab=source_a}
C {lab_pin.sym} 0 2780 0 1 {name=l241 lab=deg4}
C {pfet.sym} 300 2750 0 0 {name=Ndeg4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 2720 0 1 {name=l242 lab=source_b}
C {lab_pin.sym} 280 2750 0 0 {name=l243 lab=band_n4}
C {lab_pin.sym} 320 2780 0 1 {name=l244 lab=deg4}
C {lab_pin.sym} 320 2750 0 1 {name=l245 lab=vdd}
C {capa.sym} 600 2750 0 0 {name=Cw_deg4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2720 0 1 {name=l246 lab=deg4}
C {lab_pin.sym} 600 2780 0 1 {name=l247 lab=vss}
