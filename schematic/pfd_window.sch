v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=busy}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=reset_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=hold}
C {opin.sym} -600 -310 0 0 {name=p4 lab=window}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {FALLING-EDGE SAMPLER OF BUSY, CLOCKED BY RESET_N} -60 -110 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nfirstp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=first}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=busy}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin slvt: with the sram pull-down puts the busy threshold near 0.45 V} -40 50 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=Nfirstc model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=first}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=reset_n}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {2 fins sram: off at the 0.35 V low of reset_n} 480 50 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=Nfirstn model=nmos_sram l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=stack1}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=busy}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {2 fins sram: off at the 0.25 V low of busy} 1000 50 0 0 0.2 0.2 {}
C {pfet.sym} 1560 0 0 0 {name=Nsecondc model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=stack2}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=vdd}
T {2 fins slvt: must evaluate within the 50 ps reset} 1520 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=Nsecondp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=second}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=first}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=stack2}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {2 fins slvt: series with Nsecondc} -40 350 0 0 0.2 0.2 {}
C {nfet.sym} 520 300 0 0 {name=Nsecondn model=nmos_sram l=20n nfin=1}
C {lab_pin.sym} 540 270 0 1 {name=l21 lab=second}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=reset_n}
C {lab_pin.sym} 540 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l24 lab=vss}
T {1 fin sram: precharge low between resets} 480 350 0 0 0.2 0.2 {}
C {pfet.sym} 1040 300 0 0 {name=Nheldc model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 270 0 1 {name=l25 lab=stack3}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=reset_n}
C {lab_pin.sym} 1060 330 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 300 0 1 {name=l28 lab=vdd}
T {2 fins slvt: output stage, open only during the reset} 1000 350 0 0 0.2 0.2 {}
C {pfet.sym} 1560 300 0 0 {name=Nheldp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 270 0 1 {name=l29 lab=held}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=second}
C {lab_pin.sym} 1580 330 0 1 {name=l31 lab=stack3}
C {lab_pin.sym} 1580 300 0 1 {name=l32 lab=vdd}
T {2 fins slvt: series with Nheldc} 1520 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nheldn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=held}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=second}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {2 fins: sets the flag} -40 650 0 0 0.2 0.2 {}
C {capa.sym} 520 600 0 0 {name=Cheld value="\{1f*cscale\}" m=1}
C {lab_pin.sym} 520 570 0 1 {name=l37 lab=held}
C {lab_pin.sym} 520 630 0 1 {name=l38 lab=vss}
T {holds the sample for a reference cycle at 125 C} 480 650 0 0 0.2 0.2 {}
T {FLAG DRIVER AND CLEAR} -60 790 0 0 0.4 0.4 {}
C {pfet.sym} 0 900 0 0 {name=Noutp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 870 0 1 {name=l39 lab=window}
C {lab_pin.sym} -20 900 0 0 {name=l40 lab=held}
C {lab_pin.sym} 20 930 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l42 lab=vdd}
T {1 fin: static CMOS flag} -40 950 0 0 0.2 0.2 {}
C {nfet.sym} 520 900 0 0 {name=Noutn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 870 0 1 {name=l43 lab=window}
C {lab_pin.sym} 500 900 0 0 {name=l44 lab=held}
C {lab_pin.sym} 540 930 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 540 900 0 1 {name=l46 lab=vss}
T {1 fin: static CMOS flag} 480 950 0 0 0.2 0.2 {}
C {nfet.sym} 1040 900 0 0 {name=Nclear model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 870 0 1 {name=l47 lab=second}
C {lab_pin.sym} 1020 900 0 0 {name=l48 lab=hold}
C {lab_pin.sym} 1060 930 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1060 900 0 1 {name=l50 lab=vss}
T {2 fins: hold holds the second stage low, so held is driven high} 1000 950 0 0 0.2 0.2 {}
T {WIRE LOAD} -60 1090 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l51 lab=first}
C {lab_pin.sym} 0 1230 0 1 {name=l52 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cw2 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 1170 0 1 {name=l53 lab=stack1}
C {lab_pin.sym} 520 1230 0 1 {name=l54 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cw3 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l55 lab=stack2}
C {lab_pin.sym} 1040 1230 0 1 {name=l56 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=Cw4 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 1560 1170 0 1 {name=l57 lab=second}
C {lab_pin.sym} 1560 1230 0 1 {name=l58 lab=vss}
C {capa.sym} 0 1500 0 0 {name=Cw5 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l59 lab=stack3}
C {lab_pin.sym} 0 1530 0 1 {name=l60 lab=vss}
C {capa.sym} 520 1500 0 0 {name=Cw6 value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 520 1470 0 1 {name=l61 lab=held}
C {lab_pin.sym} 520 1530 0 1 {name=l62 lab=vss}
