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
T {BIAS REFERENCE AND CODE LEGS} -60 -320 0 0 0.4 0.4 {}
C {nfet.sym} 0 -200 0 0 {name=Nbias model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=ibcp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbr}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {16 fins: ibcp/16 = 0.625 uA a fin, the code unit} -60 -155 0 0 0.2 0.2 {}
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
C {nfet.sym} 0 280 0 0 {name=Nleg0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=x0}
C {lab_pin.sym} -20 280 0 0 {name=l14 lab=vbr}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vss}
T {1 fin: 1 unit} -60 325 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=Nleg1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=x1}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=vbr}
C {lab_pin.sym} 20 470 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l20 lab=vss}
T {2 fins: 2 units} -60 485 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nleg2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=x2}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=vbr}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
T {4 fins: 4 units} -60 645 0 0 0.2 0.2 {}
C {nfet.sym} 0 760 0 0 {name=Nleg3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 730 0 1 {name=l25 lab=x3}
C {lab_pin.sym} -20 760 0 0 {name=l26 lab=vbr}
C {lab_pin.sym} 20 790 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l28 lab=vss}
T {8 fins: 8 units} -60 805 0 0 0.2 0.2 {}
C {nfet.sym} 0 920 0 0 {name=Nleg4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 890 0 1 {name=l29 lab=x4}
C {lab_pin.sym} -20 920 0 0 {name=l30 lab=vbr}
C {lab_pin.sym} 20 950 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l32 lab=vss}
T {16 fins: 16 units} -60 965 0 0 0.2 0.2 {}
C {nfet.sym} 520 -200 0 0 {name=Nleg5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 540 -230 0 1 {name=l33 lab=x5}
C {lab_pin.sym} 500 -200 0 0 {name=l34 lab=vbr}
C {lab_pin.sym} 540 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 -200 0 1 {name=l36 lab=vss}
T {32 fins: 32 units} 460 -155 0 0 0.2 0.2 {}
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
C {pfet.sym} 1240 120 0 0 {name=NPref model=pmos_lvt l=60n nfin=32}
C {lab_pin.sym} 1260 90 0 1 {name=l69 lab=rp}
C {lab_pin.sym} 1220 120 0 0 {name=l70 lab=sum}
C {lab_pin.sym} 1260 150 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1260 120 0 1 {name=l72 lab=vdd}
T {32 fins 60n: same as the pump sources} 1180 165 0 0 0.2 0.2 {}
C {pfet.sym} 1240 280 0 0 {name=NPrep model=pmos_lvt l=30n nfin=16}
C {lab_pin.sym} 1260 250 0 1 {name=l73 lab=sum}
C {lab_pin.sym} 1220 280 0 0 {name=l74 lab=lorep}
C {lab_pin.sym} 1260 310 0 1 {name=l75 lab=rp}
C {lab_pin.sym} 1260 280 0 1 {name=l76 lab=vdd}
T {16 fins 30n: copy of the on line switch, so NPref sees the source VSD} 1180 325 0 0 0.2 0.2 {}
C {pfet.sym} 1240 440 0 0 {name=NPmir model=pmos_lvt l=60n nfin=32}
C {lab_pin.sym} 1260 410 0 1 {name=l77 lab=mp}
C {lab_pin.sym} 1220 440 0 0 {name=l78 lab=sum}
C {lab_pin.sym} 1260 470 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1260 440 0 1 {name=l80 lab=vdd}
T {32 fins 60n: copies Icp to the nmos reference} 1180 485 0 0 0.2 0.2 {}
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
C {nfet.sym} 1240 920 0 0 {name=Nref model=nmos_lvt l=60n nfin=32}
C {lab_pin.sym} 1260 890 0 1 {name=l89 lab=rn}
C {lab_pin.sym} 1220 920 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1260 950 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1260 920 0 1 {name=l92 lab=vss}
T {32 fins 60n: same as the pump sinks} 1180 965 0 0 0.2 0.2 {}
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
C {pfet.sym} 2680 -200 0 0 {name=NPus model=pmos_lvt l=60n nfin=32}
C {lab_pin.sym} 2700 -230 0 1 {name=l125 lab=tpu}
C {lab_pin.sym} 2660 -200 0 0 {name=l126 lab=sum}
C {lab_pin.sym} 2700 -170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2700 -200 0 1 {name=l128 lab=vdd}
T {32 fins 60n: Icp at 0.15 V VSD, weak inversion} 2620 -155 0 0 0.2 0.2 {}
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
C {nfet.sym} 2680 280 0 0 {name=Nus model=nmos_lvt l=60n nfin=32}
C {lab_pin.sym} 2700 250 0 1 {name=l137 lab=tnu}
C {lab_pin.sym} 2660 280 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 2700 310 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2700 280 0 1 {name=l140 lab=vss}
T {32 fins 60n: Icp at 0.15 V VDS} 2620 325 0 0 0.2 0.2 {}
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
C {pfet.sym} 3400 -200 0 0 {name=NPds model=pmos_lvt l=60n nfin=32}
C {lab_pin.sym} 3420 -230 0 1 {name=l149 lab=tpd}
C {lab_pin.sym} 3380 -200 0 0 {name=l150 lab=sum}
C {lab_pin.sym} 3420 -170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 3420 -200 0 1 {name=l152 lab=vdd}
T {32 fins 60n: same as NPus} 3340 -155 0 0 0.2 0.2 {}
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
C {nfet.sym} 3400 280 0 0 {name=Nds model=nmos_lvt l=60n nfin=32}
C {lab_pin.sym} 3420 250 0 1 {name=l161 lab=tnd}
C {lab_pin.sym} 3380 280 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 3420 310 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3420 280 0 1 {name=l164 lab=vss}
T {32 fins 60n: same as Nus} 3340 325 0 0 0.2 0.2 {}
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
T {COMMON-MODE FEEDBACK} 4060 -320 0 0 0.4 0.4 {}
C {nfet.sym} 4120 -200 0 0 {name=Ncta model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4140 -230 0 1 {name=l173 lab=ta}
C {lab_pin.sym} 4100 -200 0 0 {name=l174 lab=vbr}
C {lab_pin.sym} 4140 -170 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4140 -200 0 1 {name=l176 lab=vss}
T {2 fins: 1.2 uA a pair} 4060 -155 0 0 0.2 0.2 {}
C {nfet.sym} 4120 -40 0 0 {name=Nctb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4140 -70 0 1 {name=l177 lab=tb}
C {lab_pin.sym} 4100 -40 0 0 {name=l178 lab=vbr}
C {lab_pin.sym} 4140 -10 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 4140 -40 0 1 {name=l180 lab=vss}
T {2 fins: 1.2 uA a pair} 4060 5 0 0 0.2 0.2 {}
C {nfet.sym} 4120 120 0 0 {name=Nca1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4140 90 0 1 {name=l181 lab=sense}
C {lab_pin.sym} 4100 120 0 0 {name=l182 lab=vcp}
C {lab_pin.sym} 4140 150 0 1 {name=l183 lab=sa1}
C {lab_pin.sym} 4140 120 0 1 {name=l184 lab=vss}
T {slvt: gate at a 0.21 V line still leaves the tail 0.1 V} 4060 165 0 0 0.2 0.2 {}
C {nfet.sym} 4120 280 0 0 {name=Nca2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4140 250 0 1 {name=l185 lab=cmout}
C {lab_pin.sym} 4100 280 0 0 {name=l186 lab=vcm}
C {lab_pin.sym} 4140 310 0 1 {name=l187 lab=sa2}
C {lab_pin.sym} 4140 280 0 1 {name=l188 lab=vss}
T {slvt: matches Nca1} 4060 325 0 0 0.2 0.2 {}
C {nfet.sym} 4120 440 0 0 {name=Ncb1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4140 410 0 1 {name=l189 lab=sense}
C {lab_pin.sym} 4100 440 0 0 {name=l190 lab=vcn}
C {lab_pin.sym} 4140 470 0 1 {name=l191 lab=sb1}
C {lab_pin.sym} 4140 440 0 1 {name=l192 lab=vss}
T {slvt: matches Nca1} 4060 485 0 0 0.2 0.2 {}
C {nfet.sym} 4120 600 0 0 {name=Ncb2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 4140 570 0 1 {name=l193 lab=cmout}
C {lab_pin.sym} 4100 600 0 0 {name=l194 lab=vcm}
C {lab_pin.sym} 4140 630 0 1 {name=l195 lab=sb2}
C {lab_pin.sym} 4140 600 0 1 {name=l196 lab=vss}
T {slvt: matches Nca1} 4060 645 0 0 0.2 0.2 {}
C {pfet.sym} 4120 760 0 0 {name=NPcl1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4140 730 0 1 {name=l197 lab=sense}
C {lab_pin.sym} 4100 760 0 0 {name=l198 lab=sense}
C {lab_pin.sym} 4140 790 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 4140 760 0 1 {name=l200 lab=vdd}
T {40n: mirror load, output resistance sets the gain} 4060 805 0 0 0.2 0.2 {}
C {pfet.sym} 4120 920 0 0 {name=NPcl2 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 4140 890 0 1 {name=l201 lab=cmout}
C {lab_pin.sym} 4100 920 0 0 {name=l202 lab=sense}
C {lab_pin.sym} 4140 950 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 4140 920 0 1 {name=l204 lab=vdd}
T {40n: matches NPcl1} 4060 965 0 0 0.2 0.2 {}
C {pfet.sym} 4640 -200 0 0 {name=NPinp model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 4660 -230 0 1 {name=l205 lab=ip}
C {lab_pin.sym} 4620 -200 0 0 {name=l206 lab=cmout}
C {lab_pin.sym} 4660 -170 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 4660 -200 0 1 {name=l208 lab=vdd}
T {100n: injector, long so dV does not move its current} 4580 -155 0 0 0.2 0.2 {}
C {pfet.sym} 4640 -40 0 0 {name=NPinn model=pmos_lvt l=100n nfin=2}
C {lab_pin.sym} 4660 -70 0 1 {name=l209 lab=in}
C {lab_pin.sym} 4620 -40 0 0 {name=l210 lab=cmout}
C {lab_pin.sym} 4660 -10 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4660 -40 0 1 {name=l212 lab=vdd}
T {100n: matches NPinp} 4580 5 0 0 0.2 0.2 {}
C {pfet.sym} 4640 120 0 0 {name=NPicp model=pmos_rvt l=100n nfin=2}
C {lab_pin.sym} 4660 90 0 1 {name=l213 lab=vcp}
C {lab_pin.sym} 4620 120 0 0 {name=l214 lab=lorep}
C {lab_pin.sym} 4660 150 0 1 {name=l215 lab=ip}
C {lab_pin.sym} 4660 120 0 1 {name=l216 lab=vdd}
T {rvt cascode on lorep: 0.07 V left with the line at 0.475 V} 4580 165 0 0 0.2 0.2 {}
C {pfet.sym} 4640 280 0 0 {name=NPicn model=pmos_rvt l=100n nfin=2}
C {lab_pin.sym} 4660 250 0 1 {name=l217 lab=vcn}
C {lab_pin.sym} 4620 280 0 0 {name=l218 lab=lorep}
C {lab_pin.sym} 4660 310 0 1 {name=l219 lab=in}
C {lab_pin.sym} 4660 280 0 1 {name=l220 lab=vdd}
T {rvt cascode: matches NPicp} 4580 325 0 0 0.2 0.2 {}
C {nfet.sym} 4640 440 0 0 {name=Nfcp model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 4660 410 0 1 {name=l221 lab=vcp}
C {lab_pin.sym} 4620 440 0 0 {name=l222 lab=vcm}
C {lab_pin.sym} 4660 470 0 1 {name=l223 lab=fp}
C {lab_pin.sym} 4660 440 0 1 {name=l224 lab=vss}
T {100n cascode on vcm: sink VDS 0.12 V} 4580 485 0 0 0.2 0.2 {}
C {nfet.sym} 4640 600 0 0 {name=Nfcn model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 4660 570 0 1 {name=l225 lab=vcn}
C {lab_pin.sym} 4620 600 0 0 {name=l226 lab=vcm}
C {lab_pin.sym} 4660 630 0 1 {name=l227 lab=fn}
C {lab_pin.sym} 4660 600 0 1 {name=l228 lab=vss}
T {100n cascode: matches Nfcp} 4580 645 0 0 0.2 0.2 {}
C {nfet.sym} 4640 760 0 0 {name=Nfxp model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 4660 730 0 1 {name=l229 lab=fp}
C {lab_pin.sym} 4620 760 0 0 {name=l230 lab=vbr}
C {lab_pin.sym} 4660 790 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4660 760 0 1 {name=l232 lab=vss}
T {4 fins 100n: 0.4 uA standing sink} 4580 805 0 0 0.2 0.2 {}
C {nfet.sym} 4640 920 0 0 {name=Nfxn model=nmos_lvt l=100n nfin=4}
C {lab_pin.sym} 4660 890 0 1 {name=l233 lab=fn}
C {lab_pin.sym} 4620 920 0 0 {name=l234 lab=vbr}
C {lab_pin.sym} 4660 950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 4660 920 0 1 {name=l236 lab=vss}
T {4 fins 100n: matches Nfxp} 4580 965 0 0 0.2 0.2 {}
T {RESISTORS} 5300 -320 0 0 0.4 0.4 {}
C {res.sym} 5360 -200 0 0 {name=Rrep value="\{28k*rscale\}" m=1}
C {lab_pin.sym} 5360 -230 0 1 {name=l237 lab=hirep}
C {lab_pin.sym} 5360 -170 0 1 {name=l238 lab=lorep}
T {28k at 10 uA: the 0.24 V swing of the shifted CML, so lorep copies its low level} 5300 -155 0 0 0.2 0.2 {}
C {res.sym} 5360 -40 0 0 {name=Rca1 value="\{60k*rscale\}" m=1}
C {lab_pin.sym} 5360 -70 0 1 {name=l239 lab=sa1}
C {lab_pin.sym} 5360 -10 0 1 {name=l240 lab=ta}
T {60k: keeps a pair linear over +/-0.125 V} 5300 5 0 0 0.2 0.2 {}
C {res.sym} 5360 120 0 0 {name=Rca2 value="\{60k*rscale\}" m=1}
C {lab_pin.sym} 5360 90 0 1 {name=l241 lab=sa2}
C {lab_pin.sym} 5360 150 0 1 {name=l242 lab=ta}
T {60k: matches Rca1} 5300 165 0 0 0.2 0.2 {}
C {res.sym} 5360 280 0 0 {name=Rcb1 value="\{60k*rscale\}" m=1}
C {lab_pin.sym} 5360 250 0 1 {name=l243 lab=sb1}
C {lab_pin.sym} 5360 310 0 1 {name=l244 lab=tb}
T {60k: matches Rca1} 5300 325 0 0 0.2 0.2 {}
C {res.sym} 5360 440 0 0 {name=Rcb2 value="\{60k*rscale\}" m=1}
C {lab_pin.sym} 5360 410 0 1 {name=l245 lab=sb2}
C {lab_pin.sym} 5360 470 0 1 {name=l246 lab=tb}
T {60k: matches Rca1} 5300 485 0 0 0.2 0.2 {}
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
C {capa.sym} 6280 0 0 0 {name=Cw23 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 -30 0 1 {name=l291 lab=ta}
C {lab_pin.sym} 6280 30 0 1 {name=l292 lab=vss}
C {capa.sym} 6280 100 0 0 {name=Cw24 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 70 0 1 {name=l293 lab=tb}
C {lab_pin.sym} 6280 130 0 1 {name=l294 lab=vss}
C {capa.sym} 6280 200 0 0 {name=Cw25 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 170 0 1 {name=l295 lab=sense}
C {lab_pin.sym} 6280 230 0 1 {name=l296 lab=vss}
C {capa.sym} 6280 300 0 0 {name=Cw26 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 270 0 1 {name=l297 lab=sa1}
C {lab_pin.sym} 6280 330 0 1 {name=l298 lab=vss}
C {capa.sym} 6280 400 0 0 {name=Cw27 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 370 0 1 {name=l299 lab=cmout}
C {lab_pin.sym} 6280 430 0 1 {name=l300 lab=vss}
C {capa.sym} 6280 500 0 0 {name=Cw28 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 470 0 1 {name=l301 lab=sa2}
C {lab_pin.sym} 6280 530 0 1 {name=l302 lab=vss}
C {capa.sym} 6280 600 0 0 {name=Cw29 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 570 0 1 {name=l303 lab=sb1}
C {lab_pin.sym} 6280 630 0 1 {name=l304 lab=vss}
C {capa.sym} 6280 700 0 0 {name=Cw30 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6280 670 0 1 {name=l305 lab=sb2}
C {lab_pin.sym} 6280 730 0 1 {name=l306 lab=vss}
C {capa.sym} 6480 -200 0 0 {name=Cw31 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6480 -230 0 1 {name=l307 lab=ip}
C {lab_pin.sym} 6480 -170 0 1 {name=l308 lab=vss}
C {capa.sym} 6480 -100 0 0 {name=Cw32 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6480 -130 0 1 {name=l309 lab=in}
C {lab_pin.sym} 6480 -70 0 1 {name=l310 lab=vss}
C {capa.sym} 6480 0 0 0 {name=Cw33 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6480 -30 0 1 {name=l311 lab=fp}
C {lab_pin.sym} 6480 30 0 1 {name=l312 lab=vss}
C {capa.sym} 6480 100 0 0 {name=Cw34 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 6480 70 0 1 {name=l313 lab=fn}
C {lab_pin.sym} 6480 130 0 1 {name=l314 lab=vss}
