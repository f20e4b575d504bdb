v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=upp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=upn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=dnp}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=dnn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vcp}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vcn}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=icp0}
C {ipin.sym} -400 10 0 0 {name=p8 lab=icp1}
C {ipin.sym} -400 40 0 0 {name=p9 lab=icp2}
C {ipin.sym} -400 70 0 0 {name=p10 lab=icp3}
C {ipin.sym} -400 100 0 0 {name=p11 lab=icp4}
C {ipin.sym} -400 130 0 0 {name=p12 lab=icp5}
C {ipin.sym} -400 160 0 0 {name=p13 lab=vcm}
C {iopin.sym} -400 190 0 0 {name=p14 lab=ibcp}
C {iopin.sym} -400 220 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 250 0 0 {name=p16 lab=vss}
T {LIFT AND LEG SWITCHES} -60 -320 0 0 0.4 0.4 {}
C {nfet.sym} 0 -40 0 0 {name=Nlift model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=ibcp}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=vbr}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vss}
T {4 fins: follower lifts the ibcp drain to the leg drain level} -60 5 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=Nliftb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=vbr}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=vbr}
C {lab_pin.sym} 20 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
T {1 fin: 0.6 uA keeps the lift follower on} -60 165 0 0 0.2 0.2 {}
C {nfet.sym} 520 -40 0 0 {name=Nsw0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 -70 0 1 {name=l37 lab=sum}
C {lab_pin.sym} 500 -40 0 0 {name=l38 lab=icp0}
C {lab_pin.sym} 540 -10 0 1 {name=l39 lab=x0}
C {lab_pin.sym} 540 -40 0 1 {name=l40 lab=vss}
T {1 fin: leg switch, drop under 5 mV} 460 5 0 0 0.2 0.2 {}
C {nfet.sym} 520 120 0 0 {name=Nsw1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 90 0 1 {name=l41 lab=sum}
C {lab_pin.sym} 500 120 0 0 {name=l42 lab=icp1}
C {lab_pin.sym} 540 150 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 540 120 0 1 {name=l44 lab=vss}
T {1 fin: leg switch} 460 165 0 0 0.2 0.2 {}
C {nfet.sym} 520 280 0 0 {name=Nsw2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 250 0 1 {name=l45 lab=sum}
C {lab_pin.sym} 500 280 0 0 {name=l46 lab=icp2}
C {lab_pin.sym} 540 310 0 1 {name=l47 lab=x2}
C {lab_pin.sym} 540 280 0 1 {name=l48 lab=vss}
T {1 fin: leg switch} 460 325 0 0 0.2 0.2 {}
C {nfet.sym} 520 440 0 0 {name=Nsw3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 410 0 1 {name=l49 lab=sum}
C {lab_pin.sym} 500 440 0 0 {name=l50 lab=icp3}
C {lab_pin.sym} 540 470 0 1 {name=l51 lab=x3}
C {lab_pin.sym} 540 440 0 1 {name=l52 lab=vss}
T {2 fins: leg switch} 460 485 0 0 0.2 0.2 {}
C {nfet.sym} 520 600 0 0 {name=Nsw4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=sum}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=icp4}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=x4}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=vss}
T {4 fins: leg switch} 460 645 0 0 0.2 0.2 {}
C {nfet.sym} 520 760 0 0 {name=Nsw5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 540 730 0 1 {name=l57 lab=sum}
C {lab_pin.sym} 500 760 0 0 {name=l58 lab=icp5}
C {lab_pin.sym} 540 790 0 1 {name=l59 lab=x5}
C {lab_pin.sym} 540 760 0 1 {name=l60 lab=vss}
T {8 fins: leg switch, 20 uA} 460 805 0 0 0.2 0.2 {}
T {REPLICA BIAS} 1180 -320 0 0 0.4 0.4 {}
C {nfet.sym} 1240 -200 0 0 {name=Nsfr model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1260 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1260 -170 0 1 {name=l63 lab=hirep}
C {lab_pin.sym} 1260 -200 0 1 {name=l64 lab=vss}
T {3 fins: copy of the level shifters, CML high} 1180 -155 0 0 0.2 0.2 {}
C {nfet.sym} 1240 -40 0 0 {name=Nsbr model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1260 -70 0 1 {name=l65 lab=lorep}
C {lab_pin.sym} 1220 -40 0 0 {name=l66 lab=vbr}
C {lab_pin.sym} 1260 -10 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1260 -40 0 1 {name=l68 lab=vss}
T {16 fins: same 10 uA as the shifter bias} 1180 5 0 0 0.2 0.2 {}
C {pfet.sym} 1240 280 0 0 {name=NPrep model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 1260 250 0 1 {name=l73 lab=sum}
C {lab_pin.sym} 1220 280 0 0 {name=l74 lab=lorep}
C {lab_pin.sym} 1260 310 0 1 {name=l75 lab=rp}
C {lab_pin.sym} 1260 280 0 1 {name=l76 lab=vdd}
T {16 fins 30n: copy of the on line switch, so NPref sees the source VSD} 1180 325 0 0 0.2 0.2 {}
C {pfet.sym} 1240 600 0 0 {name=NPmirc model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 1260 570 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=lorep}
C {lab_pin.sym} 1260 630 0 1 {name=l83 lab=mp}
C {lab_pin.sym} 1260 600 0 1 {name=l84 lab=vdd}
T {16 fins 30n: same stack as NPref} 1180 645 0 0 0.2 0.2 {}
C {nfet.sym} 1240 760 0 0 {name=Nrep model=nmos_lvt l=30n nfin=16}
C {lab_pin.sym} 1260 730 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1220 760 0 0 {name=l86 lab=hirep}
C {lab_pin.sym} 1260 790 0 1 {name=l87 lab=rn}
C {lab_pin.sym} 1260 760 0 1 {name=l88 lab=vss}
T {16 fins 30n: copy of the on line switch, so Nref sees the sink VDS} 1180 805 0 0 0.2 0.2 {}
T {LEVEL SHIFT} 1900 -320 0 0 0.4 0.4 {}
C {nfet.sym} 1960 -200 0 0 {name=Nsf1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1980 -230 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1940 -200 0 0 {name=l94 lab=upp}
C {lab_pin.sym} 1980 -170 0 1 {name=l95 lab=upps}
C {lab_pin.sym} 1980 -200 0 1 {name=l96 lab=vss}
T {3 fins slvt: CML down 0.24 V at 10 uA} 1900 -155 0 0 0.2 0.2 {}
C {nfet.sym} 1960 -40 0 0 {name=Nsf2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1980 -70 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1940 -40 0 0 {name=l98 lab=upn}
C {lab_pin.sym} 1980 -10 0 1 {name=l99 lab=upns}
C {lab_pin.sym} 1980 -40 0 1 {name=l100 lab=vss}
T {3 fins slvt: CML down 0.24 V} 1900 5 0 0 0.2 0.2 {}
C {nfet.sym} 1960 120 0 0 {name=Nsf3 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1980 90 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1940 120 0 0 {name=l102 lab=dnp}
C {lab_pin.sym} 1980 150 0 1 {name=l103 lab=dnps}
C {lab_pin.sym} 1980 120 0 1 {name=l104 lab=vss}
T {3 fins slvt: CML down 0.24 V} 1900 165 0 0 0.2 0.2 {}
C {nfet.sym} 1960 280 0 0 {name=Nsf4 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1980 250 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1940 280 0 0 {name=l106 lab=dnn}
C {lab_pin.sym} 1980 310 0 1 {name=l107 lab=dnns}
C {lab_pin.sym} 1980 280 0 1 {name=l108 lab=vss}
T {3 fins slvt: CML down 0.24 V} 1900 325 0 0 0.2 0.2 {}
C {nfet.sym} 1960 440 0 0 {name=Nsb1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1980 410 0 1 {name=l109 lab=upps}
C {lab_pin.sym} 1940 440 0 0 {name=l110 lab=vbr}
C {lab_pin.sym} 1980 470 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1980 440 0 1 {name=l112 lab=vss}
T {16 fins: 10 uA, falling edge in 30 ps} 1900 485 0 0 0.2 0.2 {}
C {nfet.sym} 1960 600 0 0 {name=Nsb2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1980 570 0 1 {name=l113 lab=upns}
C {lab_pin.sym} 1940 600 0 0 {name=l114 lab=vbr}
C {lab_pin.sym} 1980 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1980 600 0 1 {name=l116 lab=vss}
T {16 fins: 10 uA} 1900 645 0 0 0.2 0.2 {}
C {nfet.sym} 1960 760 0 0 {name=Nsb3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1980 730 0 1 {name=l117 lab=dnps}
C {lab_pin.sym} 1940 760 0 0 {name=l118 lab=vbr}
C {lab_pin.sym} 1980 790 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1980 760 0 1 {name=l120 lab=vss}
T {16 fins: 10 uA} 1900 805 0 0 0.2 0.2 {}
C {nfet.sym} 1960 920 0 0 {name=Nsb4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1980 890 0 1 {name=l121 lab=dnns}
C {lab_pin.sym} 1940 920 0 0 {name=l122 lab=vbr}
C {lab_pin.sym} 1980 950 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1980 920 0 1 {name=l124 lab=vss}
T {16 fins: 10 uA} 1900 965 0 0 0.2 0.2 {}
T {PUMP-UP CELL} 2620 -320 0 0 0.4 0.4 {}
C {pfet.sym} 2680 -40 0 0 {name=NPul model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 2700 -70 0 1 {name=l129 lab=vcp}
C {lab_pin.sym} 2660 -40 0 0 {name=l130 lab=upns}
C {lab_pin.sym} 2700 -10 0 1 {name=l131 lab=tpu}
C {lab_pin.sym} 2700 -40 0 1 {name=l132 lab=vdd}
T {16 fins 30n: line switch, low VSG leaves the source its headroom} 2620 5 0 0 0.2 0.2 {}
C {pfet.sym} 2680 120 0 0 {name=NPud model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 2700 90 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2660 120 0 0 {name=l134 lab=upps}
C {lab_pin.sym} 2700 150 0 1 {name=l135 lab=tpu}
C {lab_pin.sym} 2700 120 0 1 {name=l136 lab=vdd}
T {16 fins 30n: dump switch, matches NPul} 2620 165 0 0 0.2 0.2 {}
C {nfet.sym} 2680 440 0 0 {name=Nul model=nmos_lvt l=30n nfin=16}
C {lab_pin.sym} 2700 410 0 1 {name=l141 lab=vcn}
C {lab_pin.sym} 2660 440 0 0 {name=l142 lab=upps}
C {lab_pin.sym} 2700 470 0 1 {name=l143 lab=tnu}
C {lab_pin.sym} 2700 440 0 1 {name=l144 lab=vss}
T {16 fins 30n: line switch} 2620 485 0 0 0.2 0.2 {}
C {nfet.sym} 2680 600 0 0 {name=Nud model=nmos_lvt l=30n nfin=16}
C {lab_pin.sym} 2700 570 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2660 600 0 0 {name=l146 lab=upns}
C {lab_pin.sym} 2700 630 0 1 {name=l147 lab=tnu}
C {lab_pin.sym} 2700 600 0 1 {name=l148 lab=vss}
T {16 fins 30n: dump switch, matches Nul} 2620 645 0 0 0.2 0.2 {}
T {PUMP-DOWN CELL} 3340 -320 0 0 0.4 0.4 {}
C {pfet.sym} 3400 -40 0 0 {name=NPdl model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 3420 -70 0 1 {name=l153 lab=vcn}
C {lab_pin.sym} 3380 -40 0 0 {name=l154 lab=dnns}
C {lab_pin.sym} 3420 -10 0 1 {name=l155 lab=tpd}
C {lab_pin.sym} 3420 -40 0 1 {name=l156 lab=vdd}
T {16 fins 30n: same as NPul} 3340 5 0 0 0.2 0.2 {}
C {pfet.sym} 3400 120 0 0 {name=NPdd model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 3420 90 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 3380 120 0 0 {name=l158 lab=dnps}
C {lab_pin.sym} 3420 150 0 1 {name=l159 lab=tpd}
C {lab_pin.sym} 3420 120 0 1 {name=l160 lab=vdd}
T {16 fins 30n: same as NPud} 3340 165 0 0 0.2 0.2 {}
C {nfet.sym} 3400 440 0 0 {name=Ndl model=nmos_lvt l=30n nfin=16}
C {lab_pin.sym} 3420 410 0 1 {name=l165 lab=vcp}
C {lab_pin.sym} 3380 440 0 0 {name=l166 lab=dnps}
C {lab_pin.sym} 3420 470 0 1 {name=l167 lab=tnd}
C {lab_pin.sym} 3420 440 0 1 {name=l168 lab=vss}
T {16 fins 30n: same as Nul} 3340 485 0 0 0.2 0.2 {}
C {nfet.sym} 3400 600 0 0 {name=Ndd model=nmos_lvt l=30n nfin=16}
C {lab_pin.sym} 3420 570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3380 600 0 0 {name=l170 lab=dnns}
C {lab_pin.sym} 3420 630 0 1 {name=l171 lab=tnd}
C {lab_pin.sym} 3420 600 0 1 {name=l172 lab=vss}
T {16 fins 30n: same as Nud} 3340 645 0 0 0.2 0.2 {}
T {RESISTORS} 5300 -320 0 0 0.4 0.4 {}
C {res.sym} 5360 -200 0 0 {name=Rrep value="\{28k*rscale\}" m=1}
C {lab_pin.sym} 5360 -230 0 1 {name=l237 lab=hirep}
C {lab_pin.sym} 5360 -170 0 1 {name=l238 lab=lorep}
T {28k at 10 uA: the 0.24 V swing of the shifted CML, so lorep copies its low level} 5300 -155 0 0 0.2 0.2 {}
T {WIRE LOAD} 5820 -320 0 0 0.4 0.4 {}
C {capa.sym} 5880 -200 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 -230 0 1 {name=l247 lab=vbr}
C {lab_pin.sym} 5880 -170 0 1 {name=l248 lab=vss}
C {capa.sym} 5880 -100 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 -130 0 1 {name=l249 lab=x0}
C {lab_pin.sym} 5880 -70 0 1 {name=l250 lab=vss}
C {capa.sym} 5880 0 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 -30 0 1 {name=l251 lab=x1}
C {lab_pin.sym} 5880 30 0 1 {name=l252 lab=vss}
C {capa.sym} 5880 100 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 70 0 1 {name=l253 lab=x2}
C {lab_pin.sym} 5880 130 0 1 {name=l254 lab=vss}
C {capa.sym} 5880 200 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 170 0 1 {name=l255 lab=x3}
C {lab_pin.sym} 5880 230 0 1 {name=l256 lab=vss}
C {capa.sym} 5880 300 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 270 0 1 {name=l257 lab=x4}
C {lab_pin.sym} 5880 330 0 1 {name=l258 lab=vss}
C {capa.sym} 5880 400 0 0 {name=Cw7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 370 0 1 {name=l259 lab=x5}
C {lab_pin.sym} 5880 430 0 1 {name=l260 lab=vss}
C {capa.sym} 5880 500 0 0 {name=Cw8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 470 0 1 {name=l261 lab=sum}
C {lab_pin.sym} 5880 530 0 1 {name=l262 lab=vss}
C {capa.sym} 5880 600 0 0 {name=Cw9 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 570 0 1 {name=l263 lab=hirep}
C {lab_pin.sym} 5880 630 0 1 {name=l264 lab=vss}
C {capa.sym} 5880 700 0 0 {name=Cw10 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 5880 670 0 1 {name=l265 lab=lorep}
C {lab_pin.sym} 5880 730 0 1 {name=l266 lab=vss}
C {capa.sym} 6080 -200 0 0 {name=Cw11 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 -230 0 1 {name=l267 lab=rp}
C {lab_pin.sym} 6080 -170 0 1 {name=l268 lab=vss}
C {capa.sym} 6080 -100 0 0 {name=Cw12 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 -130 0 1 {name=l269 lab=mp}
C {lab_pin.sym} 6080 -70 0 1 {name=l270 lab=vss}
C {capa.sym} 6080 0 0 0 {name=Cw13 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 -30 0 1 {name=l271 lab=vbn}
C {lab_pin.sym} 6080 30 0 1 {name=l272 lab=vss}
C {capa.sym} 6080 100 0 0 {name=Cw14 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 70 0 1 {name=l273 lab=rn}
C {lab_pin.sym} 6080 130 0 1 {name=l274 lab=vss}
C {capa.sym} 6080 200 0 0 {name=Cw15 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 170 0 1 {name=l275 lab=upps}
C {lab_pin.sym} 6080 230 0 1 {name=l276 lab=vss}
C {capa.sym} 6080 300 0 0 {name=Cw16 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 270 0 1 {name=l277 lab=upns}
C {lab_pin.sym} 6080 330 0 1 {name=l278 lab=vss}
C {capa.sym} 6080 400 0 0 {name=Cw17 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 370 0 1 {name=l279 lab=dnps}
C {lab_pin.sym} 6080 430 0 1 {name=l280 lab=vss}
C {capa.sym} 6080 500 0 0 {name=Cw18 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 470 0 1 {name=l281 lab=dnns}
C {lab_pin.sym} 6080 530 0 1 {name=l282 lab=vss}
C {capa.sym} 6080 600 0 0 {name=Cw19 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 570 0 1 {name=l283 lab=tpu}
C {lab_pin.sym} 6080 630 0 1 {name=l284 lab=vss}
C {capa.sym} 6080 700 0 0 {name=Cw20 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6080 670 0 1 {name=l285 lab=tnu}
C {lab_pin.sym} 6080 730 0 1 {name=l286 lab=vss}
C {capa.sym} 6280 -200 0 0 {name=Cw21 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 -230 0 1 {name=l287 lab=tpd}
C {lab_pin.sym} 6280 -170 0 1 {name=l288 lab=vss}
C {capa.sym} 6280 -100 0 0 {name=Cw22 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 -130 0 1 {name=l289 lab=tnd}
C {lab_pin.sym} 6280 -70 0 1 {name=l290 lab=vss}
T {CODE UNIT AND LEGS} -60 1280 0 0 0.4 0.4 {}
C {nfet.sym} 0 1400 0 0 {name=Nbias model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1370 0 1 {name=q1 lab=ibcp}
C {lab_pin.sym} -20 1400 0 0 {name=q2 lab=vbr}
C {lab_pin.sym} 20 1430 0 1 {name=q3 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=q4 lab=vss}
T {16 fins: ibcp/16 = 0.625 uA a fin, the code unit} -60 1445 0 0 0.2 0.2 {}
C {nfet.sym} 520 1400 0 0 {name=Nleg0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 1370 0 1 {name=q5 lab=x0}
C {lab_pin.sym} 500 1400 0 0 {name=q6 lab=vbr}
C {lab_pin.sym} 540 1430 0 1 {name=q7 lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=q8 lab=vss}
T {1 fin: 1 unit} 460 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1400 0 0 {name=Nleg1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 1370 0 1 {name=q9 lab=x1}
C {lab_pin.sym} 1020 1400 0 0 {name=q10 lab=vbr}
C {lab_pin.sym} 1060 1430 0 1 {name=q11 lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=q12 lab=vss}
T {2 fins: 2 units} 980 1445 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1400 0 0 {name=Nleg2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1580 1370 0 1 {name=q13 lab=x2}
C {lab_pin.sym} 1540 1400 0 0 {name=q14 lab=vbr}
C {lab_pin.sym} 1580 1430 0 1 {name=q15 lab=vss}
C {lab_pin.sym} 1580 1400 0 1 {name=q16 lab=vss}
T {4 fins: 4 units} 1500 1445 0 0 0.2 0.2 {}
C {nfet.sym} 2080 1400 0 0 {name=Nleg3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2100 1370 0 1 {name=q17 lab=x3}
C {lab_pin.sym} 2060 1400 0 0 {name=q18 lab=vbr}
C {lab_pin.sym} 2100 1430 0 1 {name=q19 lab=vss}
C {lab_pin.sym} 2100 1400 0 1 {name=q20 lab=vss}
T {8 fins: 8 units} 2020 1445 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1400 0 0 {name=Nleg4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2620 1370 0 1 {name=q21 lab=x4}
C {lab_pin.sym} 2580 1400 0 0 {name=q22 lab=vbr}
C {lab_pin.sym} 2620 1430 0 1 {name=q23 lab=vss}
C {lab_pin.sym} 2620 1400 0 1 {name=q24 lab=vss}
T {16 fins: 16 units} 2540 1445 0 0 0.2 0.2 {}
C {nfet.sym} 3120 1400 0 0 {name=Nleg5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3140 1370 0 1 {name=q25 lab=x5}
C {lab_pin.sym} 3100 1400 0 0 {name=q26 lab=vbr}
C {lab_pin.sym} 3140 1430 0 1 {name=q27 lab=vss}
C {lab_pin.sym} 3140 1400 0 1 {name=q28 lab=vss}
T {32 fins: 32 units} 3060 1445 0 0 0.2 0.2 {}
T {PUMP-UP SOURCE UNITS} -60 1880 0 0 0.4 0.4 {}
C {pfet.sym} 0 2000 0 0 {name=NPus0 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 1970 0 1 {name=q29 lab=tpu}
C {lab_pin.sym} -20 2000 0 0 {name=q30 lab=sum}
C {lab_pin.sym} 20 2030 0 1 {name=q31 lab=spu0}
C {lab_pin.sym} 20 2000 0 1 {name=q32 lab=vdd}
T {4 fins 60n a unit, 8 units: each draws its own offset, so the source error falls by the square root of 8} -60 2045 0 0 0.2 0.2 {}
C {res.sym} 0 2200 0 0 {name=RPus0 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 0 2170 0 1 {name=q33 lab=vdd}
C {lab_pin.sym} 0 2230 0 1 {name=q34 lab=spu0}
T {16k a unit: about 40 mV at code 30, which leaves the source 0.12 V at a 0.46 V line at ss and cuts its offset by 2.2} -60 2245 0 0 0.2 0.2 {}
C {pfet.sym} 520 2000 0 0 {name=NPus1 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 540 1970 0 1 {name=q35 lab=tpu}
C {lab_pin.sym} 500 2000 0 0 {name=q36 lab=sum}
C {lab_pin.sym} 540 2030 0 1 {name=q37 lab=spu1}
C {lab_pin.sym} 540 2000 0 1 {name=q38 lab=vdd}
C {res.sym} 520 2200 0 0 {name=RPus1 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 520 2170 0 1 {name=q39 lab=vdd}
C {lab_pin.sym} 520 2230 0 1 {name=q40 lab=spu1}
C {pfet.sym} 1040 2000 0 0 {name=NPus2 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 1970 0 1 {name=q41 lab=tpu}
C {lab_pin.sym} 1020 2000 0 0 {name=q42 lab=sum}
C {lab_pin.sym} 1060 2030 0 1 {name=q43 lab=spu2}
C {lab_pin.sym} 1060 2000 0 1 {name=q44 lab=vdd}
C {res.sym} 1040 2200 0 0 {name=RPus2 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1040 2170 0 1 {name=q45 lab=vdd}
C {lab_pin.sym} 1040 2230 0 1 {name=q46 lab=spu2}
C {pfet.sym} 1560 2000 0 0 {name=NPus3 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1580 1970 0 1 {name=q47 lab=tpu}
C {lab_pin.sym} 1540 2000 0 0 {name=q48 lab=sum}
C {lab_pin.sym} 1580 2030 0 1 {name=q49 lab=spu3}
C {lab_pin.sym} 1580 2000 0 1 {name=q50 lab=vdd}
C {res.sym} 1560 2200 0 0 {name=RPus3 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1560 2170 0 1 {name=q51 lab=vdd}
C {lab_pin.sym} 1560 2230 0 1 {name=q52 lab=spu3}
C {pfet.sym} 2080 2000 0 0 {name=NPus4 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2100 1970 0 1 {name=q53 lab=tpu}
C {lab_pin.sym} 2060 2000 0 0 {name=q54 lab=sum}
C {lab_pin.sym} 2100 2030 0 1 {name=q55 lab=spu4}
C {lab_pin.sym} 2100 2000 0 1 {name=q56 lab=vdd}
C {res.sym} 2080 2200 0 0 {name=RPus4 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2080 2170 0 1 {name=q57 lab=vdd}
C {lab_pin.sym} 2080 2230 0 1 {name=q58 lab=spu4}
C {pfet.sym} 2600 2000 0 0 {name=NPus5 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2620 1970 0 1 {name=q59 lab=tpu}
C {lab_pin.sym} 2580 2000 0 0 {name=q60 lab=sum}
C {lab_pin.sym} 2620 2030 0 1 {name=q61 lab=spu5}
C {lab_pin.sym} 2620 2000 0 1 {name=q62 lab=vdd}
C {res.sym} 2600 2200 0 0 {name=RPus5 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2600 2170 0 1 {name=q63 lab=vdd}
C {lab_pin.sym} 2600 2230 0 1 {name=q64 lab=spu5}
C {pfet.sym} 3120 2000 0 0 {name=NPus6 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3140 1970 0 1 {name=q65 lab=tpu}
C {lab_pin.sym} 3100 2000 0 0 {name=q66 lab=sum}
C {lab_pin.sym} 3140 2030 0 1 {name=q67 lab=spu6}
C {lab_pin.sym} 3140 2000 0 1 {name=q68 lab=vdd}
C {res.sym} 3120 2200 0 0 {name=RPus6 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3120 2170 0 1 {name=q69 lab=vdd}
C {lab_pin.sym} 3120 2230 0 1 {name=q70 lab=spu6}
C {pfet.sym} 3640 2000 0 0 {name=NPus7 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3660 1970 0 1 {name=q71 lab=tpu}
C {lab_pin.sym} 3620 2000 0 0 {name=q72 lab=sum}
C {lab_pin.sym} 3660 2030 0 1 {name=q73 lab=spu7}
C {lab_pin.sym} 3660 2000 0 1 {name=q74 lab=vdd}
C {res.sym} 3640 2200 0 0 {name=RPus7 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3640 2170 0 1 {name=q75 lab=vdd}
C {lab_pin.sym} 3640 2230 0 1 {name=q76 lab=spu7}
T {PUMP-DOWN SOURCE UNITS} -60 2480 0 0 0.4 0.4 {}
C {pfet.sym} 0 2600 0 0 {name=NPds0 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 2570 0 1 {name=q77 lab=tpd}
C {lab_pin.sym} -20 2600 0 0 {name=q78 lab=sum}
C {lab_pin.sym} 20 2630 0 1 {name=q79 lab=spd0}
C {lab_pin.sym} 20 2600 0 1 {name=q80 lab=vdd}
T {same units as NPus} -60 2645 0 0 0.2 0.2 {}
C {res.sym} 0 2800 0 0 {name=RPds0 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 0 2770 0 1 {name=q81 lab=vdd}
C {lab_pin.sym} 0 2830 0 1 {name=q82 lab=spd0}
C {pfet.sym} 520 2600 0 0 {name=NPds1 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 540 2570 0 1 {name=q83 lab=tpd}
C {lab_pin.sym} 500 2600 0 0 {name=q84 lab=sum}
C {lab_pin.sym} 540 2630 0 1 {name=q85 lab=spd1}
C {lab_pin.sym} 540 2600 0 1 {name=q86 lab=vdd}
C {res.sym} 520 2800 0 0 {name=RPds1 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 520 2770 0 1 {name=q87 lab=vdd}
C {lab_pin.sym} 520 2830 0 1 {name=q88 lab=spd1}
C {pfet.sym} 1040 2600 0 0 {name=NPds2 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 2570 0 1 {name=q89 lab=tpd}
C {lab_pin.sym} 1020 2600 0 0 {name=q90 lab=sum}
C {lab_pin.sym} 1060 2630 0 1 {name=q91 lab=spd2}
C {lab_pin.sym} 1060 2600 0 1 {name=q92 lab=vdd}
C {res.sym} 1040 2800 0 0 {name=RPds2 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1040 2770 0 1 {name=q93 lab=vdd}
C {lab_pin.sym} 1040 2830 0 1 {name=q94 lab=spd2}
C {pfet.sym} 1560 2600 0 0 {name=NPds3 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1580 2570 0 1 {name=q95 lab=tpd}
C {lab_pin.sym} 1540 2600 0 0 {name=q96 lab=sum}
C {lab_pin.sym} 1580 2630 0 1 {name=q97 lab=spd3}
C {lab_pin.sym} 1580 2600 0 1 {name=q98 lab=vdd}
C {res.sym} 1560 2800 0 0 {name=RPds3 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1560 2770 0 1 {name=q99 lab=vdd}
C {lab_pin.sym} 1560 2830 0 1 {name=q100 lab=spd3}
C {pfet.sym} 2080 2600 0 0 {name=NPds4 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2100 2570 0 1 {name=q101 lab=tpd}
C {lab_pin.sym} 2060 2600 0 0 {name=q102 lab=sum}
C {lab_pin.sym} 2100 2630 0 1 {name=q103 lab=spd4}
C {lab_pin.sym} 2100 2600 0 1 {name=q104 lab=vdd}
C {res.sym} 2080 2800 0 0 {name=RPds4 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2080 2770 0 1 {name=q105 lab=vdd}
C {lab_pin.sym} 2080 2830 0 1 {name=q106 lab=spd4}
C {pfet.sym} 2600 2600 0 0 {name=NPds5 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2620 2570 0 1 {name=q107 lab=tpd}
C {lab_pin.sym} 2580 2600 0 0 {name=q108 lab=sum}
C {lab_pin.sym} 2620 2630 0 1 {name=q109 lab=spd5}
C {lab_pin.sym} 2620 2600 0 1 {name=q110 lab=vdd}
C {res.sym} 2600 2800 0 0 {name=RPds5 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2600 2770 0 1 {name=q111 lab=vdd}
C {lab_pin.sym} 2600 2830 0 1 {name=q112 lab=spd5}
C {pfet.sym} 3120 2600 0 0 {name=NPds6 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3140 2570 0 1 {name=q113 lab=tpd}
C {lab_pin.sym} 3100 2600 0 0 {name=q114 lab=sum}
C {lab_pin.sym} 3140 2630 0 1 {name=q115 lab=spd6}
C {lab_pin.sym} 3140 2600 0 1 {name=q116 lab=vdd}
C {res.sym} 3120 2800 0 0 {name=RPds6 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3120 2770 0 1 {name=q117 lab=vdd}
C {lab_pin.sym} 3120 2830 0 1 {name=q118 lab=spd6}
C {pfet.sym} 3640 2600 0 0 {name=NPds7 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3660 2570 0 1 {name=q119 lab=tpd}
C {lab_pin.sym} 3620 2600 0 0 {name=q120 lab=sum}
C {lab_pin.sym} 3660 2630 0 1 {name=q121 lab=spd7}
C {lab_pin.sym} 3660 2600 0 1 {name=q122 lab=vdd}
C {res.sym} 3640 2800 0 0 {name=RPds7 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3640 2770 0 1 {name=q123 lab=vdd}
C {lab_pin.sym} 3640 2830 0 1 {name=q124 lab=spd7}
T {PUMP-UP SINK UNITS} -60 3080 0 0 0.4 0.4 {}
C {nfet.sym} 0 3200 0 0 {name=Nus0 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 3170 0 1 {name=q125 lab=tnu}
C {lab_pin.sym} -20 3200 0 0 {name=q126 lab=vbn}
C {lab_pin.sym} 20 3230 0 1 {name=q127 lab=snu0}
C {lab_pin.sym} 20 3200 0 1 {name=q128 lab=vss}
T {4 fins 60n a unit, 8 units, as the sources} -60 3245 0 0 0.2 0.2 {}
C {res.sym} 0 3400 0 0 {name=Rus0 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 0 3370 0 1 {name=q129 lab=snu0}
C {lab_pin.sym} 0 3430 0 1 {name=q130 lab=vss}
T {16k a unit: same drop as the source units} -60 3445 0 0 0.2 0.2 {}
C {nfet.sym} 520 3200 0 0 {name=Nus1 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 540 3170 0 1 {name=q131 lab=tnu}
C {lab_pin.sym} 500 3200 0 0 {name=q132 lab=vbn}
C {lab_pin.sym} 540 3230 0 1 {name=q133 lab=snu1}
C {lab_pin.sym} 540 3200 0 1 {name=q134 lab=vss}
C {res.sym} 520 3400 0 0 {name=Rus1 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 520 3370 0 1 {name=q135 lab=snu1}
C {lab_pin.sym} 520 3430 0 1 {name=q136 lab=vss}
C {nfet.sym} 1040 3200 0 0 {name=Nus2 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 3170 0 1 {name=q137 lab=tnu}
C {lab_pin.sym} 1020 3200 0 0 {name=q138 lab=vbn}
C {lab_pin.sym} 1060 3230 0 1 {name=q139 lab=snu2}
C {lab_pin.sym} 1060 3200 0 1 {name=q140 lab=vss}
C {res.sym} 1040 3400 0 0 {name=Rus2 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1040 3370 0 1 {name=q141 lab=snu2}
C {lab_pin.sym} 1040 3430 0 1 {name=q142 lab=vss}
C {nfet.sym} 1560 3200 0 0 {name=Nus3 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1580 3170 0 1 {name=q143 lab=tnu}
C {lab_pin.sym} 1540 3200 0 0 {name=q144 lab=vbn}
C {lab_pin.sym} 1580 3230 0 1 {name=q145 lab=snu3}
C {lab_pin.sym} 1580 3200 0 1 {name=q146 lab=vss}
C {res.sym} 1560 3400 0 0 {name=Rus3 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1560 3370 0 1 {name=q147 lab=snu3}
C {lab_pin.sym} 1560 3430 0 1 {name=q148 lab=vss}
C {nfet.sym} 2080 3200 0 0 {name=Nus4 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2100 3170 0 1 {name=q149 lab=tnu}
C {lab_pin.sym} 2060 3200 0 0 {name=q150 lab=vbn}
C {lab_pin.sym} 2100 3230 0 1 {name=q151 lab=snu4}
C {lab_pin.sym} 2100 3200 0 1 {name=q152 lab=vss}
C {res.sym} 2080 3400 0 0 {name=Rus4 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2080 3370 0 1 {name=q153 lab=snu4}
C {lab_pin.sym} 2080 3430 0 1 {name=q154 lab=vss}
C {nfet.sym} 2600 3200 0 0 {name=Nus5 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2620 3170 0 1 {name=q155 lab=tnu}
C {lab_pin.sym} 2580 3200 0 0 {name=q156 lab=vbn}
C {lab_pin.sym} 2620 3230 0 1 {name=q157 lab=snu5}
C {lab_pin.sym} 2620 3200 0 1 {name=q158 lab=vss}
C {res.sym} 2600 3400 0 0 {name=Rus5 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2600 3370 0 1 {name=q159 lab=snu5}
C {lab_pin.sym} 2600 3430 0 1 {name=q160 lab=vss}
C {nfet.sym} 3120 3200 0 0 {name=Nus6 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3140 3170 0 1 {name=q161 lab=tnu}
C {lab_pin.sym} 3100 3200 0 0 {name=q162 lab=vbn}
C {lab_pin.sym} 3140 3230 0 1 {name=q163 lab=snu6}
C {lab_pin.sym} 3140 3200 0 1 {name=q164 lab=vss}
C {res.sym} 3120 3400 0 0 {name=Rus6 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3120 3370 0 1 {name=q165 lab=snu6}
C {lab_pin.sym} 3120 3430 0 1 {name=q166 lab=vss}
C {nfet.sym} 3640 3200 0 0 {name=Nus7 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3660 3170 0 1 {name=q167 lab=tnu}
C {lab_pin.sym} 3620 3200 0 0 {name=q168 lab=vbn}
C {lab_pin.sym} 3660 3230 0 1 {name=q169 lab=snu7}
C {lab_pin.sym} 3660 3200 0 1 {name=q170 lab=vss}
C {res.sym} 3640 3400 0 0 {name=Rus7 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3640 3370 0 1 {name=q171 lab=snu7}
C {lab_pin.sym} 3640 3430 0 1 {name=q172 lab=vss}
T {PUMP-DOWN SINK UNITS} -60 3680 0 0 0.4 0.4 {}
C {nfet.sym} 0 3800 0 0 {name=Nds0 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 3770 0 1 {name=q173 lab=tnd}
C {lab_pin.sym} -20 3800 0 0 {name=q174 lab=vbn}
C {lab_pin.sym} 20 3830 0 1 {name=q175 lab=snd0}
C {lab_pin.sym} 20 3800 0 1 {name=q176 lab=vss}
T {same units as Nus} -60 3845 0 0 0.2 0.2 {}
C {res.sym} 0 4000 0 0 {name=Rds0 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 0 3970 0 1 {name=q177 lab=snd0}
C {lab_pin.sym} 0 4030 0 1 {name=q178 lab=vss}
C {nfet.sym} 520 3800 0 0 {name=Nds1 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 540 3770 0 1 {name=q179 lab=tnd}
C {lab_pin.sym} 500 3800 0 0 {name=q180 lab=vbn}
C {lab_pin.sym} 540 3830 0 1 {name=q181 lab=snd1}
C {lab_pin.sym} 540 3800 0 1 {name=q182 lab=vss}
C {res.sym} 520 4000 0 0 {name=Rds1 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 520 3970 0 1 {name=q183 lab=snd1}
C {lab_pin.sym} 520 4030 0 1 {name=q184 lab=vss}
C {nfet.sym} 1040 3800 0 0 {name=Nds2 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 3770 0 1 {name=q185 lab=tnd}
C {lab_pin.sym} 1020 3800 0 0 {name=q186 lab=vbn}
C {lab_pin.sym} 1060 3830 0 1 {name=q187 lab=snd2}
C {lab_pin.sym} 1060 3800 0 1 {name=q188 lab=vss}
C {res.sym} 1040 4000 0 0 {name=Rds2 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1040 3970 0 1 {name=q189 lab=snd2}
C {lab_pin.sym} 1040 4030 0 1 {name=q190 lab=vss}
C {nfet.sym} 1560 3800 0 0 {name=Nds3 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1580 3770 0 1 {name=q191 lab=tnd}
C {lab_pin.sym} 1540 3800 0 0 {name=q192 lab=vbn}
C {lab_pin.sym} 1580 3830 0 1 {name=q193 lab=snd3}
C {lab_pin.sym} 1580 3800 0 1 {name=q194 lab=vss}
C {res.sym} 1560 4000 0 0 {name=Rds3 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1560 3970 0 1 {name=q195 lab=snd3}
C {lab_pin.sym} 1560 4030 0 1 {name=q196 lab=vss}
C {nfet.sym} 2080 3800 0 0 {name=Nds4 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2100 3770 0 1 {name=q197 lab=tnd}
C {lab_pin.sym} 2060 3800 0 0 {name=q198 lab=vbn}
C {lab_pin.sym} 2100 3830 0 1 {name=q199 lab=snd4}
C {lab_pin.sym} 2100 3800 0 1 {name=q200 lab=vss}
C {res.sym} 2080 4000 0 0 {name=Rds4 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2080 3970 0 1 {name=q201 lab=snd4}
C {lab_pin.sym} 2080 4030 0 1 {name=q202 lab=vss}
C {nfet.sym} 2600 3800 0 0 {name=Nds5 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2620 3770 0 1 {name=q203 lab=tnd}
C {lab_pin.sym} 2580 3800 0 0 {name=q204 lab=vbn}
C {lab_pin.sym} 2620 3830 0 1 {name=q205 lab=snd5}
C {lab_pin.sym} 2620 3800 0 1 {name=q206 lab=vss}
C {res.sym} 2600 4000 0 0 {name=Rds5 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2600 3970 0 1 {name=q207 lab=snd5}
C {lab_pin.sym} 2600 4030 0 1 {name=q208 lab=vss}
C {nfet.sym} 3120 3800 0 0 {name=Nds6 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3140 3770 0 1 {name=q209 lab=tnd}
C {lab_pin.sym} 3100 3800 0 0 {name=q210 lab=vbn}
C {lab_pin.sym} 3140 3830 0 1 {name=q211 lab=snd6}
C {lab_pin.sym} 3140 3800 0 1 {name=q212 lab=vss}
C {res.sym} 3120 4000 0 0 {name=Rds6 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3120 3970 0 1 {name=q213 lab=snd6}
C {lab_pin.sym} 3120 4030 0 1 {name=q214 lab=vss}
C {nfet.sym} 3640 3800 0 0 {name=Nds7 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3660 3770 0 1 {name=q215 lab=tnd}
C {lab_pin.sym} 3620 3800 0 0 {name=q216 lab=vbn}
C {lab_pin.sym} 3660 3830 0 1 {name=q217 lab=snd7}
C {lab_pin.sym} 3660 3800 0 1 {name=q218 lab=vss}
C {res.sym} 3640 4000 0 0 {name=Rds7 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3640 3970 0 1 {name=q219 lab=snd7}
C {lab_pin.sym} 3640 4030 0 1 {name=q220 lab=vss}
T {SOURCE REFERENCE UNITS} -60 4280 0 0 0.4 0.4 {}
C {pfet.sym} 0 4400 0 0 {name=NPref0 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 4370 0 1 {name=q221 lab=rp}
C {lab_pin.sym} -20 4400 0 0 {name=q222 lab=sum}
C {lab_pin.sym} 20 4430 0 1 {name=q223 lab=spr0}
C {lab_pin.sym} 20 4400 0 1 {name=q224 lab=vdd}
T {the sources' units, so the ratio holds with the degeneration at every corner} -60 4445 0 0 0.2 0.2 {}
C {res.sym} 0 4600 0 0 {name=RPref0 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 0 4570 0 1 {name=q225 lab=vdd}
C {lab_pin.sym} 0 4630 0 1 {name=q226 lab=spr0}
C {pfet.sym} 520 4400 0 0 {name=NPref1 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 540 4370 0 1 {name=q227 lab=rp}
C {lab_pin.sym} 500 4400 0 0 {name=q228 lab=sum}
C {lab_pin.sym} 540 4430 0 1 {name=q229 lab=spr1}
C {lab_pin.sym} 540 4400 0 1 {name=q230 lab=vdd}
C {res.sym} 520 4600 0 0 {name=RPref1 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 520 4570 0 1 {name=q231 lab=vdd}
C {lab_pin.sym} 520 4630 0 1 {name=q232 lab=spr1}
C {pfet.sym} 1040 4400 0 0 {name=NPref2 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 4370 0 1 {name=q233 lab=rp}
C {lab_pin.sym} 1020 4400 0 0 {name=q234 lab=sum}
C {lab_pin.sym} 1060 4430 0 1 {name=q235 lab=spr2}
C {lab_pin.sym} 1060 4400 0 1 {name=q236 lab=vdd}
C {res.sym} 1040 4600 0 0 {name=RPref2 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1040 4570 0 1 {name=q237 lab=vdd}
C {lab_pin.sym} 1040 4630 0 1 {name=q238 lab=spr2}
C {pfet.sym} 1560 4400 0 0 {name=NPref3 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1580 4370 0 1 {name=q239 lab=rp}
C {lab_pin.sym} 1540 4400 0 0 {name=q240 lab=sum}
C {lab_pin.sym} 1580 4430 0 1 {name=q241 lab=spr3}
C {lab_pin.sym} 1580 4400 0 1 {name=q242 lab=vdd}
C {res.sym} 1560 4600 0 0 {name=RPref3 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 1560 4570 0 1 {name=q243 lab=vdd}
C {lab_pin.sym} 1560 4630 0 1 {name=q244 lab=spr3}
C {pfet.sym} 2080 4400 0 0 {name=NPref4 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2100 4370 0 1 {name=q245 lab=rp}
C {lab_pin.sym} 2060 4400 0 0 {name=q246 lab=sum}
C {lab_pin.sym} 2100 4430 0 1 {name=q247 lab=spr4}
C {lab_pin.sym} 2100 4400 0 1 {name=q248 lab=vdd}
C {res.sym} 2080 4600 0 0 {name=RPref4 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2080 4570 0 1 {name=q249 lab=vdd}
C {lab_pin.sym} 2080 4630 0 1 {name=q250 lab=spr4}
C {pfet.sym} 2600 4400 0 0 {name=NPref5 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 2620 4370 0 1 {name=q251 lab=rp}
C {lab_pin.sym} 2580 4400 0 0 {name=q252 lab=sum}
C {lab_pin.sym} 2620 4430 0 1 {name=q253 lab=spr5}
C {lab_pin.sym} 2620 4400 0 1 {name=q254 lab=vdd}
C {res.sym} 2600 4600 0 0 {name=RPref5 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 2600 4570 0 1 {name=q255 lab=vdd}
C {lab_pin.sym} 2600 4630 0 1 {name=q256 lab=spr5}
C {pfet.sym} 3120 4400 0 0 {name=NPref6 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3140 4370 0 1 {name=q257 lab=rp}
C {lab_pin.sym} 3100 4400 0 0 {name=q258 lab=sum}
C {lab_pin.sym} 3140 4430 0 1 {name=q259 lab=spr6}
C {lab_pin.sym} 3140 4400 0 1 {name=q260 lab=vdd}
C {res.sym} 3120 4600 0 0 {name=RPref6 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3120 4570 0 1 {name=q261 lab=vdd}
C {lab_pin.sym} 3120 4630 0 1 {name=q262 lab=spr6}
C {pfet.sym} 3640 4400 0 0 {name=NPref7 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 3660 4370 0 1 {name=q263 lab=rp}
C {lab_pin.sym} 3620 4400 0 0 {name=q264 lab=sum}
C {lab_pin.sym} 3660 4430 0 1 {name=q265 lab=spr7}
C {lab_pin.sym} 3660 4400 0 1 {name=q266 lab=vdd}
C {res.sym} 3640 4600 0 0 {name=RPref7 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 3640 4570 0 1 {name=q267 lab=vdd}
C {lab_pin.sym} 3640 4630 0 1 {name=q268 lab=spr7}
T {SINK REFERENCE COPY UNITS} -60 4880 0 0 0.4 0.4 {}
C {pfet.sym} 0 5000 0 0 {name=NPmir0 model=pmos_lvt l=60n nfin=7}
C {lab_pin.sym} 20 4970 0 1 {name=q269 lab=mp}
C {lab_pin.sym} -20 5000 0 0 {name=q270 lab=sum}
C {lab_pin.sym} 20 5030 0 1 {name=q271 lab=spm0}
C {lab_pin.sym} 20 5000 0 1 {name=q272 lab=vdd}
T {4 units of 7 fins: the sink reference is Icp less an eighth, and the common-mode pair adds back about an eighth} -60 5045 0 0 0.2 0.2 {}
C {res.sym} 0 5200 0 0 {name=RPmir0 value="\{9.1k*rscale\}" m=1}
C {lab_pin.sym} 0 5170 0 1 {name=q273 lab=vdd}
C {lab_pin.sym} 0 5230 0 1 {name=q274 lab=spm0}
T {9.1k: same drop as the source units at 7/4 of their current} -60 5245 0 0 0.2 0.2 {}
C {pfet.sym} 520 5000 0 0 {name=NPmir1 model=pmos_lvt l=60n nfin=7}
C {lab_pin.sym} 540 4970 0 1 {name=q275 lab=mp}
C {lab_pin.sym} 500 5000 0 0 {name=q276 lab=sum}
C {lab_pin.sym} 540 5030 0 1 {name=q277 lab=spm1}
C {lab_pin.sym} 540 5000 0 1 {name=q278 lab=vdd}
C {res.sym} 520 5200 0 0 {name=RPmir1 value="\{9.1k*rscale\}" m=1}
C {lab_pin.sym} 520 5170 0 1 {name=q279 lab=vdd}
C {lab_pin.sym} 520 5230 0 1 {name=q280 lab=spm1}
C {pfet.sym} 1040 5000 0 0 {name=NPmir2 model=pmos_lvt l=60n nfin=7}
C {lab_pin.sym} 1060 4970 0 1 {name=q281 lab=mp}
C {lab_pin.sym} 1020 5000 0 0 {name=q282 lab=sum}
C {lab_pin.sym} 1060 5030 0 1 {name=q283 lab=spm2}
C {lab_pin.sym} 1060 5000 0 1 {name=q284 lab=vdd}
C {res.sym} 1040 5200 0 0 {name=RPmir2 value="\{9.1k*rscale\}" m=1}
C {lab_pin.sym} 1040 5170 0 1 {name=q285 lab=vdd}
C {lab_pin.sym} 1040 5230 0 1 {name=q286 lab=spm2}
C {pfet.sym} 1560 5000 0 0 {name=NPmir3 model=pmos_lvt l=60n nfin=7}
C {lab_pin.sym} 1580 4970 0 1 {name=q287 lab=mp}
C {lab_pin.sym} 1540 5000 0 0 {name=q288 lab=sum}
C {lab_pin.sym} 1580 5030 0 1 {name=q289 lab=spm3}
C {lab_pin.sym} 1580 5000 0 1 {name=q290 lab=vdd}
C {res.sym} 1560 5200 0 0 {name=RPmir3 value="\{9.1k*rscale\}" m=1}
C {lab_pin.sym} 1560 5170 0 1 {name=q291 lab=vdd}
C {lab_pin.sym} 1560 5230 0 1 {name=q292 lab=spm3}
T {SINK REFERENCE UNITS} -60 5480 0 0 0.4 0.4 {}
C {nfet.sym} 0 5600 0 0 {name=Nref0 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 5570 0 1 {name=q293 lab=rn}
C {lab_pin.sym} -20 5600 0 0 {name=q294 lab=vbn}
C {lab_pin.sym} 20 5630 0 1 {name=q295 lab=snr0}
C {lab_pin.sym} 20 5600 0 1 {name=q296 lab=vss}
T {4 units of 8 fins, same density and drop as the sinks} -60 5645 0 0 0.2 0.2 {}
C {res.sym} 0 5800 0 0 {name=Rref0 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 0 5770 0 1 {name=q297 lab=snr0}
C {lab_pin.sym} 0 5830 0 1 {name=q298 lab=vss}
T {8k: same drop} -60 5845 0 0 0.2 0.2 {}
C {nfet.sym} 520 5600 0 0 {name=Nref1 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 540 5570 0 1 {name=q299 lab=rn}
C {lab_pin.sym} 500 5600 0 0 {name=q300 lab=vbn}
C {lab_pin.sym} 540 5630 0 1 {name=q301 lab=snr1}
C {lab_pin.sym} 540 5600 0 1 {name=q302 lab=vss}
C {res.sym} 520 5800 0 0 {name=Rref1 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 520 5770 0 1 {name=q303 lab=snr1}
C {lab_pin.sym} 520 5830 0 1 {name=q304 lab=vss}
C {nfet.sym} 1040 5600 0 0 {name=Nref2 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1060 5570 0 1 {name=q305 lab=rn}
C {lab_pin.sym} 1020 5600 0 0 {name=q306 lab=vbn}
C {lab_pin.sym} 1060 5630 0 1 {name=q307 lab=snr2}
C {lab_pin.sym} 1060 5600 0 1 {name=q308 lab=vss}
C {res.sym} 1040 5800 0 0 {name=Rref2 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 1040 5770 0 1 {name=q309 lab=snr2}
C {lab_pin.sym} 1040 5830 0 1 {name=q310 lab=vss}
C {nfet.sym} 1560 5600 0 0 {name=Nref3 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1580 5570 0 1 {name=q311 lab=rn}
C {lab_pin.sym} 1540 5600 0 0 {name=q312 lab=vbn}
C {lab_pin.sym} 1580 5630 0 1 {name=q313 lab=snr3}
C {lab_pin.sym} 1580 5600 0 1 {name=q314 lab=vss}
C {res.sym} 1560 5800 0 0 {name=Rref3 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 1560 5770 0 1 {name=q315 lab=snr3}
C {lab_pin.sym} 1560 5830 0 1 {name=q316 lab=vss}
T {WIRE LOAD, UNIT NODES} -60 6080 0 0 0.4 0.4 {}
C {capa.sym} 0 6200 0 0 {name=Cwu0 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 6170 0 1 {name=q317 lab=spu0}
C {lab_pin.sym} 0 6230 0 1 {name=q318 lab=vss}
C {capa.sym} 200 6200 0 0 {name=Cwu1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 200 6170 0 1 {name=q319 lab=spu1}
C {lab_pin.sym} 200 6230 0 1 {name=q320 lab=vss}
C {capa.sym} 400 6200 0 0 {name=Cwu2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 400 6170 0 1 {name=q321 lab=spu2}
C {lab_pin.sym} 400 6230 0 1 {name=q322 lab=vss}
C {capa.sym} 600 6200 0 0 {name=Cwu3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 6170 0 1 {name=q323 lab=spu3}
C {lab_pin.sym} 600 6230 0 1 {name=q324 lab=vss}
C {capa.sym} 800 6200 0 0 {name=Cwu4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 800 6170 0 1 {name=q325 lab=spu4}
C {lab_pin.sym} 800 6230 0 1 {name=q326 lab=vss}
C {capa.sym} 1000 6200 0 0 {name=Cwu5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1000 6170 0 1 {name=q327 lab=spu5}
C {lab_pin.sym} 1000 6230 0 1 {name=q328 lab=vss}
C {capa.sym} 1200 6200 0 0 {name=Cwu6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 6170 0 1 {name=q329 lab=spu6}
C {lab_pin.sym} 1200 6230 0 1 {name=q330 lab=vss}
C {capa.sym} 1400 6200 0 0 {name=Cwu7 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1400 6170 0 1 {name=q331 lab=spu7}
C {lab_pin.sym} 1400 6230 0 1 {name=q332 lab=vss}
C {capa.sym} 1600 6200 0 0 {name=Cwu8 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1600 6170 0 1 {name=q333 lab=spd0}
C {lab_pin.sym} 1600 6230 0 1 {name=q334 lab=vss}
C {capa.sym} 1800 6200 0 0 {name=Cwu9 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1800 6170 0 1 {name=q335 lab=spd1}
C {lab_pin.sym} 1800 6230 0 1 {name=q336 lab=vss}
C {capa.sym} 2000 6200 0 0 {name=Cwu10 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2000 6170 0 1 {name=q337 lab=spd2}
C {lab_pin.sym} 2000 6230 0 1 {name=q338 lab=vss}
C {capa.sym} 2200 6200 0 0 {name=Cwu11 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2200 6170 0 1 {name=q339 lab=spd3}
C {lab_pin.sym} 2200 6230 0 1 {name=q340 lab=vss}
C {capa.sym} 2400 6200 0 0 {name=Cwu12 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2400 6170 0 1 {name=q341 lab=spd4}
C {lab_pin.sym} 2400 6230 0 1 {name=q342 lab=vss}
C {capa.sym} 2600 6200 0 0 {name=Cwu13 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2600 6170 0 1 {name=q343 lab=spd5}
C {lab_pin.sym} 2600 6230 0 1 {name=q344 lab=vss}
C {capa.sym} 2800 6200 0 0 {name=Cwu14 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2800 6170 0 1 {name=q345 lab=spd6}
C {lab_pin.sym} 2800 6230 0 1 {name=q346 lab=vss}
C {capa.sym} 3000 6200 0 0 {name=Cwu15 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 3000 6170 0 1 {name=q347 lab=spd7}
C {lab_pin.sym} 3000 6230 0 1 {name=q348 lab=vss}
C {capa.sym} 0 6300 0 0 {name=Cwu16 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 6270 0 1 {name=q349 lab=snu0}
C {lab_pin.sym} 0 6330 0 1 {name=q350 lab=vss}
C {capa.sym} 200 6300 0 0 {name=Cwu17 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 200 6270 0 1 {name=q351 lab=snu1}
C {lab_pin.sym} 200 6330 0 1 {name=q352 lab=vss}
C {capa.sym} 400 6300 0 0 {name=Cwu18 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 400 6270 0 1 {name=q353 lab=snu2}
C {lab_pin.sym} 400 6330 0 1 {name=q354 lab=vss}
C {capa.sym} 600 6300 0 0 {name=Cwu19 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 6270 0 1 {name=q355 lab=snu3}
C {lab_pin.sym} 600 6330 0 1 {name=q356 lab=vss}
C {capa.sym} 800 6300 0 0 {name=Cwu20 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 800 6270 0 1 {name=q357 lab=snu4}
C {lab_pin.sym} 800 6330 0 1 {name=q358 lab=vss}
C {capa.sym} 1000 6300 0 0 {name=Cwu21 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1000 6270 0 1 {name=q359 lab=snu5}
C {lab_pin.sym} 1000 6330 0 1 {name=q360 lab=vss}
C {capa.sym} 1200 6300 0 0 {name=Cwu22 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 6270 0 1 {name=q361 lab=snu6}
C {lab_pin.sym} 1200 6330 0 1 {name=q362 lab=vss}
C {capa.sym} 1400 6300 0 0 {name=Cwu23 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1400 6270 0 1 {name=q363 lab=snu7}
C {lab_pin.sym} 1400 6330 0 1 {name=q364 lab=vss}
C {capa.sym} 1600 6300 0 0 {name=Cwu24 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1600 6270 0 1 {name=q365 lab=snd0}
C {lab_pin.sym} 1600 6330 0 1 {name=q366 lab=vss}
C {capa.sym} 1800 6300 0 0 {name=Cwu25 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1800 6270 0 1 {name=q367 lab=snd1}
C {lab_pin.sym} 1800 6330 0 1 {name=q368 lab=vss}
C {capa.sym} 2000 6300 0 0 {name=Cwu26 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2000 6270 0 1 {name=q369 lab=snd2}
C {lab_pin.sym} 2000 6330 0 1 {name=q370 lab=vss}
C {capa.sym} 2200 6300 0 0 {name=Cwu27 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2200 6270 0 1 {name=q371 lab=snd3}
C {lab_pin.sym} 2200 6330 0 1 {name=q372 lab=vss}
C {capa.sym} 2400 6300 0 0 {name=Cwu28 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2400 6270 0 1 {name=q373 lab=snd4}
C {lab_pin.sym} 2400 6330 0 1 {name=q374 lab=vss}
C {capa.sym} 2600 6300 0 0 {name=Cwu29 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2600 6270 0 1 {name=q375 lab=snd5}
C {lab_pin.sym} 2600 6330 0 1 {name=q376 lab=vss}
C {capa.sym} 2800 6300 0 0 {name=Cwu30 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2800 6270 0 1 {name=q377 lab=snd6}
C {lab_pin.sym} 2800 6330 0 1 {name=q378 lab=vss}
C {capa.sym} 3000 6300 0 0 {name=Cwu31 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 3000 6270 0 1 {name=q379 lab=snd7}
C {lab_pin.sym} 3000 6330 0 1 {name=q380 lab=vss}
C {capa.sym} 0 6400 0 0 {name=Cwu32 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 6370 0 1 {name=q381 lab=spr0}
C {lab_pin.sym} 0 6430 0 1 {name=q382 lab=vss}
C {capa.sym} 200 6400 0 0 {name=Cwu33 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 200 6370 0 1 {name=q383 lab=spr1}
C {lab_pin.sym} 200 6430 0 1 {name=q384 lab=vss}
C {capa.sym} 400 6400 0 0 {name=Cwu34 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 400 6370 0 1 {name=q385 lab=spr2}
C {lab_pin.sym} 400 6430 0 1 {name=q386 lab=vss}
C {capa.sym} 600 6400 0 0 {name=Cwu35 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 6370 0 1 {name=q387 lab=spr3}
C {lab_pin.sym} 600 6430 0 1 {name=q388 lab=vss}
C {capa.sym} 800 6400 0 0 {name=Cwu36 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 800 6370 0 1 {name=q389 lab=spr4}
C {lab_pin.sym} 800 6430 0 1 {name=q390 lab=vss}
C {capa.sym} 1000 6400 0 0 {name=Cwu37 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1000 6370 0 1 {name=q391 lab=spr5}
C {lab_pin.sym} 1000 6430 0 1 {name=q392 lab=vss}
C {capa.sym} 1200 6400 0 0 {name=Cwu38 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1200 6370 0 1 {name=q393 lab=spr6}
C {lab_pin.sym} 1200 6430 0 1 {name=q394 lab=vss}
C {capa.sym} 1400 6400 0 0 {name=Cwu39 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1400 6370 0 1 {name=q395 lab=spr7}
C {lab_pin.sym} 1400 6430 0 1 {name=q396 lab=vss}
C {capa.sym} 1600 6400 0 0 {name=Cwu40 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1600 6370 0 1 {name=q397 lab=spm0}
C {lab_pin.sym} 1600 6430 0 1 {name=q398 lab=vss}
C {capa.sym} 1800 6400 0 0 {name=Cwu41 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1800 6370 0 1 {name=q399 lab=spm1}
C {lab_pin.sym} 1800 6430 0 1 {name=q400 lab=vss}
C {capa.sym} 2000 6400 0 0 {name=Cwu42 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2000 6370 0 1 {name=q401 lab=spm2}
C {lab_pin.sym} 2000 6430 0 1 {name=q402 lab=vss}
C {capa.sym} 2200 6400 0 0 {name=Cwu43 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2200 6370 0 1 {name=q403 lab=spm3}
C {lab_pin.sym} 2200 6430 0 1 {name=q404 lab=vss}
C {capa.sym} 2400 6400 0 0 {name=Cwu44 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2400 6370 0 1 {name=q405 lab=snr0}
C {lab_pin.sym} 2400 6430 0 1 {name=q406 lab=vss}
C {capa.sym} 2600 6400 0 0 {name=Cwu45 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2600 6370 0 1 {name=q407 lab=snr1}
C {lab_pin.sym} 2600 6430 0 1 {name=q408 lab=vss}
C {capa.sym} 2800 6400 0 0 {name=Cwu46 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 2800 6370 0 1 {name=q409 lab=snr2}
C {lab_pin.sym} 2800 6430 0 1 {name=q410 lab=vss}
C {capa.sym} 3000 6400 0 0 {name=Cwu47 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 3000 6370 0 1 {name=q411 lab=snr3}
C {lab_pin.sym} 3000 6430 0 1 {name=q412 lab=vss}
T {COMMON MODE THROUGH THE SINKS} 4000 -320 0 0 0.4 0.4 {}
C {res.sym} 4060 -200 0 0 {name=Rcmp value="\{100Meg*rscale\}" m=1}
C {lab_pin.sym} 4060 -230 0 1 {name=q413 lab=vcp}
C {lab_pin.sym} 4060 -170 0 1 {name=q414 lab=cmsense}
T {100 Mohm: reads the line mean and loads dV by 1 nA at 0.2 V} 4000 -155 0 0 0.2 0.2 {}
C {res.sym} 4580 -200 0 0 {name=Rcmn value="\{100Meg*rscale\}" m=1}
C {lab_pin.sym} 4580 -230 0 1 {name=q415 lab=vcn}
C {lab_pin.sym} 4580 -170 0 1 {name=q416 lab=cmsense}
C {pfet.sym} 4060 100 0 0 {name=NPct0 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 4080 70 0 1 {name=q417 lab=cmtail}
C {lab_pin.sym} 4040 100 0 0 {name=q418 lab=sum}
C {lab_pin.sym} 4080 130 0 1 {name=q419 lab=sct0}
C {lab_pin.sym} 4080 100 0 1 {name=q420 lab=vdd}
T {a source unit: the tail is Icp/4, so the range follows the code} 4000 145 0 0 0.2 0.2 {}
C {res.sym} 4060 300 0 0 {name=Rct0 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 4060 270 0 1 {name=q421 lab=vdd}
C {lab_pin.sym} 4060 330 0 1 {name=q422 lab=sct0}
C {pfet.sym} 4580 100 0 0 {name=NPct1 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 4600 70 0 1 {name=q423 lab=cmtail}
C {lab_pin.sym} 4560 100 0 0 {name=q424 lab=sum}
C {lab_pin.sym} 4600 130 0 1 {name=q425 lab=sct1}
C {lab_pin.sym} 4600 100 0 1 {name=q426 lab=vdd}
C {res.sym} 4580 300 0 0 {name=Rct1 value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 4580 270 0 1 {name=q427 lab=vdd}
C {lab_pin.sym} 4580 330 0 1 {name=q428 lab=sct1}
C {pfet.sym} 4060 600 0 0 {name=NPcm model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 4080 570 0 1 {name=q429 lab=vss}
C {lab_pin.sym} 4040 600 0 0 {name=q430 lab=cmsense}
C {lab_pin.sym} 4080 630 0 1 {name=q431 lab=cmtail}
C {lab_pin.sym} 4080 600 0 1 {name=q432 lab=vdd}
T {slvt: the pair sits at VDD/2 and leaves the tail 0.1 V at ss} 4000 645 0 0 0.2 0.2 {}
C {pfet.sym} 4580 600 0 0 {name=NPcr model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 4600 570 0 1 {name=q433 lab=vbn}
C {lab_pin.sym} 4560 600 0 0 {name=q434 lab=vcm}
C {lab_pin.sym} 4600 630 0 1 {name=q435 lab=cmtail}
C {lab_pin.sym} 4600 600 0 1 {name=q436 lab=vdd}
T {a high line mean sends more tail into the sink reference, so every sink pulls harder} 4520 645 0 0 0.2 0.2 {}
C {capa.sym} 4060 900 0 0 {name=Cwc0 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 4060 870 0 1 {name=q437 lab=cmsense}
C {lab_pin.sym} 4060 930 0 1 {name=q438 lab=vss}
C {capa.sym} 4260 900 0 0 {name=Cwc1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 4260 870 0 1 {name=q439 lab=cmtail}
C {lab_pin.sym} 4260 930 0 1 {name=q440 lab=vss}
C {capa.sym} 4460 900 0 0 {name=Cwc2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 4460 870 0 1 {name=q441 lab=sct0}
C {lab_pin.sym} 4460 930 0 1 {name=q442 lab=vss}
C {capa.sym} 4660 900 0 0 {name=Cwc3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 4660 870 0 1 {name=q443 lab=sct1}
C {lab_pin.sym} 4660 930 0 1 {name=q444 lab=vss}
