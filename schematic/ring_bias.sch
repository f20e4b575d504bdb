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
C {nfet.sym} 2400 0 0 0 {name=Nreference0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 -30 0 1 {name=l248 lab=ibring}
C {lab_pin.sym} 2380 0 0 0 {name=l249 lab=ibring}
C {lab_pin.sym} 2420 30 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l251 lab=vss}
C {nfet.sym} 2550 0 0 0 {name=Nreference1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2570 -30 0 1 {name=l252 lab=ibring}
C {lab_pin.sym} 2530 0 0 0 {name=l253 lab=ibring}
C {lab_pin.sym} 2570 30 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2570 0 0 1 {name=l255 lab=vss}
C {nfet.sym} 2700 0 0 0 {name=Nreference2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2720 -30 0 1 {name=l256 lab=ibring}
C {lab_pin.sym} 2680 0 0 0 {name=l257 lab=ibring}
C {lab_pin.sym} 2720 30 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l259 lab=vss}
C {nfet.sym} 2850 0 0 0 {name=Nreference3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2870 -30 0 1 {name=l260 lab=ibring}
C {lab_pin.sym} 2830 0 0 0 {name=l261 lab=ibring}
C {lab_pin.sym} 2870 30 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2870 0 0 1 {name=l263 lab=vss}
C {nfet.sym} 3000 0 0 0 {name=Nreference4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3020 -30 0 1 {name=l264 lab=ibring}
C {lab_pin.sym} 2980 0 0 0 {name=l265 lab=ibring}
C {lab_pin.sym} 3020 30 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l267 lab=vss}
C {nfet.sym} 3150 0 0 0 {name=Nreference5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3170 -30 0 1 {name=l268 lab=ibring}
C {lab_pin.sym} 3130 0 0 0 {name=l269 lab=ibring}
C {lab_pin.sym} 3170 30 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 3170 0 0 1 {name=l271 lab=vss}
C {nfet.sym} 3300 0 0 0 {name=Nreference6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3320 -30 0 1 {name=l272 lab=ibring}
C {lab_pin.sym} 3280 0 0 0 {name=l273 lab=ibring}
C {lab_pin.sym} 3320 30 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l275 lab=vss}
C {nfet.sym} 3450 0 0 0 {name=Nreference7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3470 -30 0 1 {name=l276 lab=ibring}
C {lab_pin.sym} 3430 0 0 0 {name=l277 lab=ibring}
C {lab_pin.sym} 3470 30 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 3470 0 0 1 {name=l279 lab=vss}
T {16 fins as 8 two-fin units, each with its own offset: ends the 40 uA ibring at 2.5 uA a fin} 2400 40 0 0 0.2 0.2 {}
C {nfet.sym} 2400 250 0 0 {name=Nbase0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 220 0 1 {name=l280 lab=mirror}
C {lab_pin.sym} 2380 250 0 0 {name=l281 lab=ibring}
C {lab_pin.sym} 2420 280 0 1 {name=l282 lab=base_source}
C {lab_pin.sym} 2420 250 0 1 {name=l283 lab=vss}
C {nfet.sym} 2550 250 0 0 {name=Nbase1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2570 220 0 1 {name=l284 lab=mirror}
C {lab_pin.sym} 2530 250 0 0 {name=l285 lab=ibring}
C {lab_pin.sym} 2570 280 0 1 {name=l286 lab=base_source}
C {lab_pin.sym} 2570 250 0 1 {name=l287 lab=vss}
C {nfet.sym} 2700 250 0 0 {name=Nbase2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2720 220 0 1 {name=l288 lab=mirror}
C {lab_pin.sym} 2680 250 0 0 {name=l289 lab=ibring}
C {lab_pin.sym} 2720 280 0 1 {name=l290 lab=base_source}
C {lab_pin.sym} 2720 250 0 1 {name=l291 lab=vss}
C {nfet.sym} 2850 250 0 0 {name=Nbase3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2870 220 0 1 {name=l292 lab=mirror}
C {lab_pin.sym} 2830 250 0 0 {name=l293 lab=ibring}
C {lab_pin.sym} 2870 280 0 1 {name=l294 lab=base_source}
C {lab_pin.sym} 2870 250 0 1 {name=l295 lab=vss}
C {nfet.sym} 3000 250 0 0 {name=Nbase4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 220 0 1 {name=l296 lab=mirror}
C {lab_pin.sym} 2980 250 0 0 {name=l297 lab=ibring}
C {lab_pin.sym} 3020 280 0 1 {name=l298 lab=base_source}
C {lab_pin.sym} 3020 250 0 1 {name=l299 lab=vss}
C {nfet.sym} 3150 250 0 0 {name=Nbase5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3170 220 0 1 {name=l300 lab=mirror}
C {lab_pin.sym} 3130 250 0 0 {name=l301 lab=ibring}
C {lab_pin.sym} 3170 280 0 1 {name=l302 lab=base_source}
C {lab_pin.sym} 3170 250 0 1 {name=l303 lab=vss}
C {nfet.sym} 3300 250 0 0 {name=Nbase6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3320 220 0 1 {name=l304 lab=mirror}
C {lab_pin.sym} 3280 250 0 0 {name=l305 lab=ibring}
C {lab_pin.sym} 3320 280 0 1 {name=l306 lab=base_source}
C {lab_pin.sym} 3320 250 0 1 {name=l307 lab=vss}
C {nfet.sym} 3450 250 0 0 {name=Nbase7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3470 220 0 1 {name=l308 lab=mirror}
C {lab_pin.sym} 3430 250 0 0 {name=l309 lab=ibring}
C {lab_pin.sym} 3470 280 0 1 {name=l310 lab=base_source}
C {lab_pin.sym} 3470 250 0 1 {name=l311 lab=vss}
C {nfet.sym} 3600 250 0 0 {name=Nbase8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3620 220 0 1 {name=l312 lab=mirror}
C {lab_pin.sym} 3580 250 0 0 {name=l313 lab=ibring}
C {lab_pin.sym} 3620 280 0 1 {name=l314 lab=base_source}
C {lab_pin.sym} 3620 250 0 1 {name=l315 lab=vss}
C {nfet.sym} 3750 250 0 0 {name=Nbase9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3770 220 0 1 {name=l316 lab=mirror}
C {lab_pin.sym} 3730 250 0 0 {name=l317 lab=ibring}
C {lab_pin.sym} 3770 280 0 1 {name=l318 lab=base_source}
C {lab_pin.sym} 3770 250 0 1 {name=l319 lab=vss}
C {nfet.sym} 3900 250 0 0 {name=Nbase10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3920 220 0 1 {name=l320 lab=mirror}
C {lab_pin.sym} 3880 250 0 0 {name=l321 lab=ibring}
C {lab_pin.sym} 3920 280 0 1 {name=l322 lab=base_source}
C {lab_pin.sym} 3920 250 0 1 {name=l323 lab=vss}
T {11 four-fin units of 10 uA, the band 0 current, low enough for band 0 to reach below 2.4 GHz at ff; four times the first current for 6 dB less noise on the lines} 2400 290 0 0 0.2 0.2 {}
C {res.sym} 600 0 0 0 {name=Rbase value="\{10.54*rscale\}" m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=base_source}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
T {gives the base the 1.2 mV drop that the enable switches give the units} 660 40 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=Nunit0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=ibring}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=band_n0}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
T {1 unit of 10 uA, off when band_n0 is high} 960 40 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=Nunit1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=ibring}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=band_n1}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {2 units of 10 uA, off when band_n1 is high} 1260 40 0 0 0.2 0.2 {}
C {nfet.sym} 2400 500 0 0 {name=Nunit2_0 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 470 0 1 {name=l324 lab=mirror}
C {lab_pin.sym} 2380 500 0 0 {name=l325 lab=ibring}
C {lab_pin.sym} 2420 530 0 1 {name=l326 lab=band_n2}
C {lab_pin.sym} 2420 500 0 1 {name=l327 lab=vss}
C {nfet.sym} 2550 500 0 0 {name=Nunit2_1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2570 470 0 1 {name=l328 lab=mirror}
C {lab_pin.sym} 2530 500 0 0 {name=l329 lab=ibring}
C {lab_pin.sym} 2570 530 0 1 {name=l330 lab=band_n2}
C {lab_pin.sym} 2570 500 0 1 {name=l331 lab=vss}
T {4 units of 10 uA in two instances, off when band_n2 is high} 2400 540 0 0 0.2 0.2 {}
C {nfet.sym} 2400 750 0 0 {name=Nunit3_0 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 720 0 1 {name=l332 lab=mirror}
C {lab_pin.sym} 2380 750 0 0 {name=l333 lab=ibring}
C {lab_pin.sym} 2420 780 0 1 {name=l334 lab=band_n3}
C {lab_pin.sym} 2420 750 0 1 {name=l335 lab=vss}
C {nfet.sym} 2550 750 0 0 {name=Nunit3_1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2570 720 0 1 {name=l336 lab=mirror}
C {lab_pin.sym} 2530 750 0 0 {name=l337 lab=ibring}
C {lab_pin.sym} 2570 780 0 1 {name=l338 lab=band_n3}
C {lab_pin.sym} 2570 750 0 1 {name=l339 lab=vss}
C {nfet.sym} 2700 750 0 0 {name=Nunit3_2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 720 0 1 {name=l340 lab=mirror}
C {lab_pin.sym} 2680 750 0 0 {name=l341 lab=ibring}
C {lab_pin.sym} 2720 780 0 1 {name=l342 lab=band_n3}
C {lab_pin.sym} 2720 750 0 1 {name=l343 lab=vss}
C {nfet.sym} 2850 750 0 0 {name=Nunit3_3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2870 720 0 1 {name=l344 lab=mirror}
C {lab_pin.sym} 2830 750 0 0 {name=l345 lab=ibring}
C {lab_pin.sym} 2870 780 0 1 {name=l346 lab=band_n3}
C {lab_pin.sym} 2870 750 0 1 {name=l347 lab=vss}
T {8 units of 10 uA in four instances, off when band_n3 is high} 2400 790 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1000 0 0 {name=Nunit4_0 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2420 970 0 1 {name=l348 lab=mirror}
C {lab_pin.sym} 2380 1000 0 0 {name=l349 lab=ibring}
C {lab_pin.sym} 2420 1030 0 1 {name=l350 lab=band_n4}
C {lab_pin.sym} 2420 1000 0 1 {name=l351 lab=vss}
C {nfet.sym} 2550 1000 0 0 {name=Nunit4_1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2570 970 0 1 {name=l352 lab=mirror}
C {lab_pin.sym} 2530 1000 0 0 {name=l353 lab=ibring}
C {lab_pin.sym} 2570 1030 0 1 {name=l354 lab=band_n4}
C {lab_pin.sym} 2570 1000 0 1 {name=l355 lab=vss}
C {nfet.sym} 2700 1000 0 0 {name=Nunit4_2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2720 970 0 1 {name=l356 lab=mirror}
C {lab_pin.sym} 2680 1000 0 0 {name=l357 lab=ibring}
C {lab_pin.sym} 2720 1030 0 1 {name=l358 lab=band_n4}
C {lab_pin.sym} 2720 1000 0 1 {name=l359 lab=vss}
C {nfet.sym} 2850 1000 0 0 {name=Nunit4_3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2870 970 0 1 {name=l360 lab=mirror}
C {lab_pin.sym} 2830 1000 0 0 {name=l361 lab=ibring}
C {lab_pin.sym} 2870 1030 0 1 {name=l362 lab=band_n4}
C {lab_pin.sym} 2870 1000 0 1 {name=l363 lab=vss}
C {nfet.sym} 3000 1000 0 0 {name=Nunit4_4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3020 970 0 1 {name=l364 lab=mirror}
C {lab_pin.sym} 2980 1000 0 0 {name=l365 lab=ibring}
C {lab_pin.sym} 3020 1030 0 1 {name=l366 lab=band_n4}
C {lab_pin.sym} 3020 1000 0 1 {name=l367 lab=vss}
C {nfet.sym} 3150 1000 0 0 {name=Nunit4_5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3170 970 0 1 {name=l368 lab=mirror}
C {lab_pin.sym} 3130 1000 0 0 {name=l369 lab=ibring}
C {lab_pin.sym} 3170 1030 0 1 {name=l370 lab=band_n4}
C {lab_pin.sym} 3170 1000 0 1 {name=l371 lab=vss}
C {nfet.sym} 3300 1000 0 0 {name=Nunit4_6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3320 970 0 1 {name=l372 lab=mirror}
C {lab_pin.sym} 3280 1000 0 0 {name=l373 lab=ibring}
C {lab_pin.sym} 3320 1030 0 1 {name=l374 lab=band_n4}
C {lab_pin.sym} 3320 1000 0 1 {name=l375 lab=vss}
C {nfet.sym} 3450 1000 0 0 {name=Nunit4_7 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3470 970 0 1 {name=l376 lab=mirror}
C {lab_pin.sym} 3430 1000 0 0 {name=l377 lab=ibring}
C {lab_pin.sym} 3470 1030 0 1 {name=l378 lab=band_n4}
C {lab_pin.sym} 3470 1000 0 1 {name=l379 lab=vss}
T {16 units of 10 uA in eight instances, off when band_n4 is high} 2400 1040 0 0 0.2 0.2 {}
C {nfet.sym} 600 250 0 0 {name=Nswitch0 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 620 220 0 1 {name=l31 lab=band_n0}
C {lab_pin.sym} 580 250 0 0 {name=l32 lab=b0}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=vss}
T {48 fins: 1.2 mV under unit 0 with its pull-up current, the same for every bit} 660 290 0 0 0.2 0.2 {}
C {nfet.sym} 900 250 0 0 {name=Nswitch1 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=band_n1}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=b1}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=vss}
T {96 fins: 1.2 mV under unit 1 with its pull-up current, the same for every bit} 960 290 0 0 0.2 0.2 {}
C {nfet.sym} 1200 250 0 0 {name=Nswitch2 model=nmos_lvt l=20n nfin=192}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=band_n2}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=b2}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vss}
T {192 fins: 1.2 mV under unit 2 with its pull-up current, the same for every bit} 1260 290 0 0 0.2 0.2 {}
C {nfet.sym} 1500 250 0 0 {name=Nswitch3 model=nmos_lvt l=20n nfin=384}
C {lab_pin.sym} 1520 220 0 1 {name=l43 lab=band_n3}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=b3}
C {lab_pin.sym} 1520 280 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=vss}
T {384 fins: 1.2 mV under unit 3 with its pull-up current, the same for every bit} 1560 290 0 0 0.2 0.2 {}
C {nfet.sym} 0 500 0 0 {name=Nswitch4 model=nmos_lvt l=20n nfin=768}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=band_n4}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=b4}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=vss}
T {768 fins: 1.2 mV under unit 4 with its pull-up current, the same for every bit} 60 540 0 0 0.2 0.2 {}
C {res.sym} 300 500 0 0 {name=Rpull0 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 300 470 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=band_n0}
T {1.75 uA, 7.5 x the leakage of Nswitch0 at 125 C, in step with the unit so every bit keeps the same drop} 360 540 0 0 0.2 0.2 {}
C {res.sym} 600 500 0 0 {name=Rpull1 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 600 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 530 0 1 {name=l54 lab=band_n1}
T {3.5 uA, 7.5 x the leakage of Nswitch1 at 125 C, in step with the unit so every bit keeps the same drop} 660 540 0 0 0.2 0.2 {}
C {res.sym} 900 500 0 0 {name=Rpull2 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 900 530 0 1 {name=l56 lab=band_n2}
T {7 uA, 7.5 x the leakage of Nswitch2 at 125 C, in step with the unit so every bit keeps the same drop} 960 540 0 0 0.2 0.2 {}
C {res.sym} 1200 500 0 0 {name=Rpull3 value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 1200 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1200 530 0 1 {name=l58 lab=band_n3}
T {14 uA, 7.5 x the leakage of Nswitch3 at 125 C, in step with the unit so every bit keeps the same drop} 1260 540 0 0 0.2 0.2 {}
C {res.sym} 1500 500 0 0 {name=Rpull4 value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 1500 470 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1500 530 0 1 {name=l60 lab=band_n4}
T {28 uA, 7.5 x the leakage of Nswitch4 at 125 C, in step with the unit so every bit keeps the same drop} 1560 540 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1250 0 0 {name=Nmirror0 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2420 1220 0 1 {name=l380 lab=mirror}
C {lab_pin.sym} 2380 1250 0 0 {name=l381 lab=mirror}
C {lab_pin.sym} 2420 1280 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 2420 1250 0 1 {name=l383 lab=vdd}
C {pfet.sym} 2550 1250 0 0 {name=Nmirror1 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2570 1220 0 1 {name=l384 lab=mirror}
C {lab_pin.sym} 2530 1250 0 0 {name=l385 lab=mirror}
C {lab_pin.sym} 2570 1280 0 1 {name=l386 lab=vdd}
C {lab_pin.sym} 2570 1250 0 1 {name=l387 lab=vdd}
C {pfet.sym} 2700 1250 0 0 {name=Nmirror2 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2720 1220 0 1 {name=l388 lab=mirror}
C {lab_pin.sym} 2680 1250 0 0 {name=l389 lab=mirror}
C {lab_pin.sym} 2720 1280 0 1 {name=l390 lab=vdd}
C {lab_pin.sym} 2720 1250 0 1 {name=l391 lab=vdd}
C {pfet.sym} 2850 1250 0 0 {name=Nmirror3 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2870 1220 0 1 {name=l392 lab=mirror}
C {lab_pin.sym} 2830 1250 0 0 {name=l393 lab=mirror}
C {lab_pin.sym} 2870 1280 0 1 {name=l394 lab=vdd}
C {lab_pin.sym} 2870 1250 0 1 {name=l395 lab=vdd}
C {pfet.sym} 3000 1250 0 0 {name=Nmirror4 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3020 1220 0 1 {name=l396 lab=mirror}
C {lab_pin.sym} 2980 1250 0 0 {name=l397 lab=mirror}
C {lab_pin.sym} 3020 1280 0 1 {name=l398 lab=vdd}
C {lab_pin.sym} 3020 1250 0 1 {name=l399 lab=vdd}
C {pfet.sym} 3150 1250 0 0 {name=Nmirror5 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3170 1220 0 1 {name=l400 lab=mirror}
C {lab_pin.sym} 3130 1250 0 0 {name=l401 lab=mirror}
C {lab_pin.sym} 3170 1280 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 3170 1250 0 1 {name=l403 lab=vdd}
C {pfet.sym} 3300 1250 0 0 {name=Nmirror6 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3320 1220 0 1 {name=l404 lab=mirror}
C {lab_pin.sym} 3280 1250 0 0 {name=l405 lab=mirror}
C {lab_pin.sym} 3320 1280 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 3320 1250 0 1 {name=l407 lab=vdd}
C {pfet.sym} 3450 1250 0 0 {name=Nmirror7 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3470 1220 0 1 {name=l408 lab=mirror}
C {lab_pin.sym} 3430 1250 0 0 {name=l409 lab=mirror}
C {lab_pin.sym} 3470 1280 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 3470 1250 0 1 {name=l411 lab=vdd}
C {pfet.sym} 3600 1250 0 0 {name=Nmirror8 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3620 1220 0 1 {name=l412 lab=mirror}
C {lab_pin.sym} 3580 1250 0 0 {name=l413 lab=mirror}
C {lab_pin.sym} 3620 1280 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 3620 1250 0 1 {name=l415 lab=vdd}
C {pfet.sym} 3750 1250 0 0 {name=Nmirror9 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3770 1220 0 1 {name=l416 lab=mirror}
C {lab_pin.sym} 3730 1250 0 0 {name=l417 lab=mirror}
C {lab_pin.sym} 3770 1280 0 1 {name=l418 lab=vdd}
C {lab_pin.sym} 3770 1250 0 1 {name=l419 lab=vdd}
T {160 fins at 40 nm as 10 16-fin units: 110 to 420 uA of band current from band 0 to 31} 2400 1290 0 0 0.2 0.2 {}
C {pfet.sym} 300 750 0 0 {name=Nsource_a model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 320 720 0 1 {name=l65 lab=source_a}
C {lab_pin.sym} 280 750 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 320 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 320 750 0 1 {name=l68 lab=vdd}
T {0.05 of the band current, all that the steering can take from the switching side} 360 790 0 0 0.2 0.2 {}
C {pfet.sym} 600 750 0 0 {name=Nsource_b model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 620 720 0 1 {name=l69 lab=source_b}
C {lab_pin.sym} 580 750 0 0 {name=l70 lab=mirror}
C {lab_pin.sym} 620 780 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 750 0 1 {name=l72 lab=vdd}
T {0.125 of the band current to the cross-coupled side} 660 790 0 0 0.2 0.2 {}
C {res.sym} 900 750 0 0 {name=Rdegeneration value="\{27.5k*rscale\}" m=1}
C {lab_pin.sym} 900 720 0 1 {name=l73 lab=source_a}
C {lab_pin.sym} 900 780 0 1 {name=l74 lab=source_b}
T {band 0 share of the steering conductance; each band bit adds its own leg below} 960 790 0 0 0.2 0.2 {}
C {pfet.sym} 1200 750 0 0 {name=Nsteer_a model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1220 720 0 1 {name=l75 lab=bias_switch}
C {lab_pin.sym} 1180 750 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1220 780 0 1 {name=l77 lab=source_a}
C {lab_pin.sym} 1220 750 0 1 {name=l78 lab=vdd}
T {768 fins slvt: VSG about 0.13 V at tt at four times the first current, headroom at VCM with the input 0.125 V high} 1260 790 0 0 0.2 0.2 {}
C {pfet.sym} 1500 750 0 0 {name=Nsteer_b model=pmos_slvt l=20n nfin=768}
C {lab_pin.sym} 1520 720 0 1 {name=l79 lab=bias_cross}
C {lab_pin.sym} 1480 750 0 0 {name=l80 lab=vcp}
C {lab_pin.sym} 1520 780 0 1 {name=l81 lab=source_b}
C {lab_pin.sym} 1520 750 0 1 {name=l82 lab=vdd}
T {matches Nsteer_a, vcp high takes current from the cross-coupled side} 1560 790 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1500 0 0 {name=Ndiode_switch0 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2420 1470 0 1 {name=l420 lab=bias_switch}
C {lab_pin.sym} 2380 1500 0 0 {name=l421 lab=bias_switch}
C {lab_pin.sym} 2420 1530 0 1 {name=l422 lab=diode_source}
C {lab_pin.sym} 2420 1500 0 1 {name=l423 lab=vss}
C {nfet.sym} 2550 1500 0 0 {name=Ndiode_switch1 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2570 1470 0 1 {name=l424 lab=bias_switch}
C {lab_pin.sym} 2530 1500 0 0 {name=l425 lab=bias_switch}
C {lab_pin.sym} 2570 1530 0 1 {name=l426 lab=diode_source}
C {lab_pin.sym} 2570 1500 0 1 {name=l427 lab=vss}
C {nfet.sym} 2700 1500 0 0 {name=Ndiode_switch2 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2720 1470 0 1 {name=l428 lab=bias_switch}
C {lab_pin.sym} 2680 1500 0 0 {name=l429 lab=bias_switch}
C {lab_pin.sym} 2720 1530 0 1 {name=l430 lab=diode_source}
C {lab_pin.sym} 2720 1500 0 1 {name=l431 lab=vss}
C {nfet.sym} 2850 1500 0 0 {name=Ndiode_switch3 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2870 1470 0 1 {name=l432 lab=bias_switch}
C {lab_pin.sym} 2830 1500 0 0 {name=l433 lab=bias_switch}
C {lab_pin.sym} 2870 1530 0 1 {name=l434 lab=diode_source}
C {lab_pin.sym} 2870 1500 0 1 {name=l435 lab=vss}
C {nfet.sym} 3000 1500 0 0 {name=Ndiode_switch4 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3020 1470 0 1 {name=l436 lab=bias_switch}
C {lab_pin.sym} 2980 1500 0 0 {name=l437 lab=bias_switch}
C {lab_pin.sym} 3020 1530 0 1 {name=l438 lab=diode_source}
C {lab_pin.sym} 3020 1500 0 1 {name=l439 lab=vss}
C {nfet.sym} 3150 1500 0 0 {name=Ndiode_switch5 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3170 1470 0 1 {name=l440 lab=bias_switch}
C {lab_pin.sym} 3130 1500 0 0 {name=l441 lab=bias_switch}
C {lab_pin.sym} 3170 1530 0 1 {name=l442 lab=diode_source}
C {lab_pin.sym} 3170 1500 0 1 {name=l443 lab=vss}
C {nfet.sym} 3300 1500 0 0 {name=Ndiode_switch6 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 3320 1470 0 1 {name=l444 lab=bias_switch}
C {lab_pin.sym} 3280 1500 0 0 {name=l445 lab=bias_switch}
C {lab_pin.sym} 3320 1530 0 1 {name=l446 lab=diode_source}
C {lab_pin.sym} 3320 1500 0 1 {name=l447 lab=vss}
T {56 fins as 7 eight-fin units and 180 ohm, so each 63-fin, 160 ohm cell tail unit carries 1.125 x its current; four times the first size halves the line's noise voltage} 2400 1540 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1750 0 0 {name=Ndiode_cross0 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2420 1720 0 1 {name=l448 lab=bias_cross}
C {lab_pin.sym} 2380 1750 0 0 {name=l449 lab=bias_cross}
C {lab_pin.sym} 2420 1780 0 1 {name=l450 lab=vss}
C {lab_pin.sym} 2420 1750 0 1 {name=l451 lab=vss}
C {nfet.sym} 2550 1750 0 0 {name=Ndiode_cross1 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2570 1720 0 1 {name=l452 lab=bias_cross}
C {lab_pin.sym} 2530 1750 0 0 {name=l453 lab=bias_cross}
C {lab_pin.sym} 2570 1780 0 1 {name=l454 lab=vss}
C {lab_pin.sym} 2570 1750 0 1 {name=l455 lab=vss}
C {nfet.sym} 2700 1750 0 0 {name=Ndiode_cross2 model=nmos_slvt l=40n nfin=8}
C {lab_pin.sym} 2720 1720 0 1 {name=l456 lab=bias_cross}
C {lab_pin.sym} 2680 1750 0 0 {name=l457 lab=bias_cross}
C {lab_pin.sym} 2720 1780 0 1 {name=l458 lab=vss}
C {lab_pin.sym} 2720 1750 0 1 {name=l459 lab=vss}
T {24 fins as 3 eight-fin units to match the cell tails at 4.5 x} 2400 1790 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=Cline_switch value="\{400f*cscale\}" m=1}
C {lab_pin.sym} 600 970 0 1 {name=l91 lab=bias_switch}
C {lab_pin.sym} 600 1030 0 1 {name=l92 lab=vss}
T {filters diode noise on the tail line, four times the first size to keep its corner with the diodes' gm} 660 1040 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=Cline_cross value="\{400f*cscale\}" m=1}
C {lab_pin.sym} 900 970 0 1 {name=l93 lab=bias_cross}
C {lab_pin.sym} 900 1030 0 1 {name=l94 lab=vss}
T {filters diode noise on the tail line, four times the first size to keep its corner with the diodes' gm} 960 1040 0 0 0.2 0.2 {}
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
C {capa.sym} 1800 1000 0 0 {name=Creference value="\{10p*cscale\}" m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l512 lab=ibring}
C {lab_pin.sym} 1800 1030 0 1 {name=l513 lab=vss}
T {with the reference diodes' 1.0 to 1.5 kohm, a 9 to 20 MHz pole on ibring that cuts the bias block's noise above the loop bandwidth; ibring still settles 22 ns after pd falls at ss} 1860 1040 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2000 0 0 {name=Nfixed0 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 1970 0 1 {name=l460 lab=bias_switch}
C {lab_pin.sym} 2380 2000 0 0 {name=l461 lab=mirror}
C {lab_pin.sym} 2420 2030 0 1 {name=l462 lab=vdd}
C {lab_pin.sym} 2420 2000 0 1 {name=l463 lab=vdd}
C {pfet.sym} 2550 2000 0 0 {name=Nfixed1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2570 1970 0 1 {name=l464 lab=bias_switch}
C {lab_pin.sym} 2530 2000 0 0 {name=l465 lab=mirror}
C {lab_pin.sym} 2570 2030 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 2570 2000 0 1 {name=l467 lab=vdd}
C {pfet.sym} 2700 2000 0 0 {name=Nfixed2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2720 1970 0 1 {name=l468 lab=bias_switch}
C {lab_pin.sym} 2680 2000 0 0 {name=l469 lab=mirror}
C {lab_pin.sym} 2720 2030 0 1 {name=l470 lab=vdd}
C {lab_pin.sym} 2720 2000 0 1 {name=l471 lab=vdd}
C {pfet.sym} 2850 2000 0 0 {name=Nfixed3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2870 1970 0 1 {name=l472 lab=bias_switch}
C {lab_pin.sym} 2830 2000 0 0 {name=l473 lab=mirror}
C {lab_pin.sym} 2870 2030 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 2870 2000 0 1 {name=l475 lab=vdd}
C {pfet.sym} 3000 2000 0 0 {name=Nfixed4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3020 1970 0 1 {name=l476 lab=bias_switch}
C {lab_pin.sym} 2980 2000 0 0 {name=l477 lab=mirror}
C {lab_pin.sym} 3020 2030 0 1 {name=l478 lab=vdd}
C {lab_pin.sym} 3020 2000 0 1 {name=l479 lab=vdd}
C {pfet.sym} 3150 2000 0 0 {name=Nfixed5 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3170 1970 0 1 {name=l480 lab=bias_switch}
C {lab_pin.sym} 3130 2000 0 0 {name=l481 lab=mirror}
C {lab_pin.sym} 3170 2030 0 1 {name=l482 lab=vdd}
C {lab_pin.sym} 3170 2000 0 1 {name=l483 lab=vdd}
C {pfet.sym} 3300 2000 0 0 {name=Nfixed6 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3320 1970 0 1 {name=l484 lab=bias_switch}
C {lab_pin.sym} 3280 2000 0 0 {name=l485 lab=mirror}
C {lab_pin.sym} 3320 2030 0 1 {name=l486 lab=vdd}
C {lab_pin.sym} 3320 2000 0 1 {name=l487 lab=vdd}
C {pfet.sym} 3450 2000 0 0 {name=Nfixed7 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3470 1970 0 1 {name=l488 lab=bias_switch}
C {lab_pin.sym} 3430 2000 0 0 {name=l489 lab=mirror}
C {lab_pin.sym} 3470 2030 0 1 {name=l490 lab=vdd}
C {lab_pin.sym} 3470 2000 0 1 {name=l491 lab=vdd}
C {pfet.sym} 3600 2000 0 0 {name=Nfixed8 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3620 1970 0 1 {name=l492 lab=bias_switch}
C {lab_pin.sym} 3580 2000 0 0 {name=l493 lab=mirror}
C {lab_pin.sym} 3620 2030 0 1 {name=l494 lab=vdd}
C {lab_pin.sym} 3620 2000 0 1 {name=l495 lab=vdd}
C {pfet.sym} 3750 2000 0 0 {name=Nfixed9 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3770 1970 0 1 {name=l496 lab=bias_switch}
C {lab_pin.sym} 3730 2000 0 0 {name=l497 lab=mirror}
C {lab_pin.sym} 3770 2030 0 1 {name=l498 lab=vdd}
C {lab_pin.sym} 3770 2000 0 1 {name=l499 lab=vdd}
C {pfet.sym} 3900 2000 0 0 {name=Nfixed10 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3920 1970 0 1 {name=l500 lab=bias_switch}
C {lab_pin.sym} 3880 2000 0 0 {name=l501 lab=mirror}
C {lab_pin.sym} 3920 2030 0 1 {name=l502 lab=vdd}
C {lab_pin.sym} 3920 2000 0 1 {name=l503 lab=vdd}
C {pfet.sym} 4050 2000 0 0 {name=Nfixed11 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 4070 1970 0 1 {name=l504 lab=bias_switch}
C {lab_pin.sym} 4030 2000 0 0 {name=l505 lab=mirror}
C {lab_pin.sym} 4070 2030 0 1 {name=l506 lab=vdd}
C {lab_pin.sym} 4070 2000 0 1 {name=l507 lab=vdd}
C {pfet.sym} 4200 2000 0 0 {name=Nfixed12 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 4220 1970 0 1 {name=l508 lab=bias_switch}
C {lab_pin.sym} 4180 2000 0 0 {name=l509 lab=mirror}
C {lab_pin.sym} 4220 2030 0 1 {name=l510 lab=vdd}
C {lab_pin.sym} 4220 2000 0 1 {name=l511 lab=vdd}
T {13 four-fin units: 0.325 of the band current straight to the switching side, so a starved Nsteer_a at ss and -40 C cannot stall the ring} 2400 2040 0 0 0.2 0.2 {}
C {res.sym} 300 1500 0 0 {name=Rdiode_switch value="\{180*rscale\}" m=1}
C {lab_pin.sym} 300 1470 0 1 {name=l204 lab=diode_source}
C {lab_pin.sym} 300 1530 0 1 {name=l205 lab=vss}
C {capa.sym} 600 1500 0 0 {name=Cw_diode_source value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1470 0 1 {name=l206 lab=diode_source}
C {lab_pin.sym} 600 1530 0 1 {name=l207 lab=vss}
C {res.sym} 0 1750 0 0 {name=Rdeg0 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 0 1720 0 1 {name=l208 lab=source_a}
C {lab_pin.sym} 0 1780 0 1 {name=l209 lab=deg0}
T {each unit of band current adds 10 uS of steering, so every band spans a similar share of its frequency} 60 1790 0 0 0.2 0.2 {}
C {pfet.sym} 300 1750 0 0 {name=Ndeg0 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 1720 0 1 {name=l210 lab=source_b}
C {lab_pin.sym} 280 1750 0 0 {name=l211 lab=band_n0}
C {lab_pin.sym} 320 1780 0 1 {name=l212 lab=deg0}
C {lab_pin.sym} 320 1750 0 1 {name=l213 lab=vdd}
T {on with its band bit, about 1% of its leg resistance} 360 1790 0 0 0.2 0.2 {}
C {capa.sym} 600 1750 0 0 {name=Cw_deg0 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1720 0 1 {name=l214 lab=deg0}
C {lab_pin.sym} 600 1780 0 1 {name=l215 lab=vss}
C {res.sym} 0 2000 0 0 {name=Rdeg1 value="\{50k*rscale\}" m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l216 lab=source_a}
C {lab_pin.sym} 0 2030 0 1 {name=l217 lab=deg1}
C {pfet.sym} 300 2000 0 0 {name=Ndeg1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 1970 0 1 {name=l218 lab=source_b}
C {lab_pin.sym} 280 2000 0 0 {name=l219 lab=band_n1}
C {lab_pin.sym} 320 2030 0 1 {name=l220 lab=deg1}
C {lab_pin.sym} 320 2000 0 1 {name=l221 lab=vdd}
C {capa.sym} 600 2000 0 0 {name=Cw_deg1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 1970 0 1 {name=l222 lab=deg1}
C {lab_pin.sym} 600 2030 0 1 {name=l223 lab=vss}
C {res.sym} 0 2250 0 0 {name=Rdeg2 value="\{25k*rscale\}" m=1}
C {lab_pin.sym} 0 2220 0 1 {name=l224 lab=source_a}
C {lab_pin.sym} 0 2280 0 1 {name=l225 lab=deg2}
C {pfet.sym} 300 2250 0 0 {name=Ndeg2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 2220 0 1 {name=l226 lab=source_b}
C {lab_pin.sym} 280 2250 0 0 {name=l227 lab=band_n2}
C {lab_pin.sym} 320 2280 0 1 {name=l228 lab=deg2}
C {lab_pin.sym} 320 2250 0 1 {name=l229 lab=vdd}
C {capa.sym} 600 2250 0 0 {name=Cw_deg2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2220 0 1 {name=l230 lab=deg2}
C {lab_pin.sym} 600 2280 0 1 {name=l231 lab=vss}
C {res.sym} 0 2500 0 0 {name=Rdeg3 value="\{12.5k*rscale\}" m=1}
C {lab_pin.sym} 0 2470 0 1 {name=l232 lab=source_a}
C {lab_pin.sym} 0 2530 0 1 {name=l233 lab=deg3}
C {pfet.sym} 300 2500 0 0 {name=Ndeg3 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 320 2470 0 1 {name=l234 lab=source_b}
C {lab_pin.sym} 280 2500 0 0 {name=l235 lab=band_n3}
C {lab_pin.sym} 320 2530 0 1 {name=l236 lab=deg3}
C {lab_pin.sym} 320 2500 0 1 {name=l237 lab=vdd}
C {capa.sym} 600 2500 0 0 {name=Cw_deg3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2470 0 1 {name=l238 lab=deg3}
C {lab_pin.sym} 600 2530 0 1 {name=l239 lab=vss}
C {res.sym} 0 2750 0 0 {name=Rdeg4 value="\{6.25k*rscale\}" m=1}
C {lab_pin.sym} 0 2720 0 1 {name=l240 lab=source_a}
C {lab_pin.sym} 0 2780 0 1 {name=l241 lab=deg4}
C {pfet.sym} 300 2750 0 0 {name=Ndeg4 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 320 2720 0 1 {name=l242 lab=source_b}
C {lab_pin.sym} 280 2750 0 0 {name=l243 lab=band_n4}
C {lab_pin.sym} 320 2780 0 1 {name=l244 lab=deg4}
C {lab_pin.sym} 320 2750 0 1 {name=l245 lab=vdd}
C {capa.sym} 600 2750 0 0 {name=Cw_deg4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 2720 0 1 {name=l246 lab=deg4}
C {lab_pin.sym} 600 2780 0 1 {name=l247 lab=vss}
