v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -900 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=vbn}
C {iopin.sym} -900 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -250 0 0 {name=p6 lab=vss}
T {vbn is not used by this cell} -900 -200 0 0 0.2 0.2 {}
C {capa.sym} -700 0 0 0 {name=Ccouple_p value="\{1.5f*cscale\}" m=1}
C {lab_pin.sym} -700 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -700 30 0 0 {name=l2 lab=gate_p}
T {1.5 fF: 85% of the swing reaches the gate, input near 0.3 fF} -680 -10 0 0 0.2 0.2 {}
C {res.sym} -500 0 0 0 {name=Rself_p value="\{2meg*rscale\}" m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} -500 30 0 0 {name=l4 lab=stage_p}
T {2 Mohm: coupling corner near 0.55 GHz} -480 -10 0 0 0.2 0.2 {}
C {pfet.sym} -200 -80 2 1 {name=Nstage1_p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -180 -50 0 1 {name=l5 lab=stage_p}
C {lab_pin.sym} -180 -110 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -220 -80 0 0 {name=l7 lab=gate_p}
C {lab_pin.sym} -180 -80 0 1 {name=l8 lab=vdd}
T {1 fin slvt: self-biased near 0.33 V, about 10 uA} -50 -90 0 0 0.2 0.2 {}
C {nfet.sym} -200 80 0 0 {name=Nstage1_n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -180 50 0 1 {name=l9 lab=stage_p}
C {lab_pin.sym} -180 110 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -220 80 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} -180 80 0 1 {name=l12 lab=vss}
T {1 fin slvt: trip point 0.33 V with the pmos} -50 70 0 0 0.2 0.2 {}
C {pfet.sym} 300 -80 2 1 {name=Nstage2_p model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 320 -50 0 1 {name=l13 lab=out}
C {lab_pin.sym} 320 -110 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -80 0 0 {name=l15 lab=stage_p}
C {lab_pin.sym} 320 -80 0 1 {name=l16 lab=vdd}
T {5 fins slvt: 30 ps edges into 10 fF} 450 -90 0 0 0.2 0.2 {}
C {nfet.sym} 300 80 0 0 {name=Nstage2_n model=nmos_slvt l=20n nfin=5}
C {lab_pin.sym} 320 50 0 1 {name=l17 lab=out}
C {lab_pin.sym} 320 110 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 80 0 0 {name=l19 lab=stage_p}
C {lab_pin.sym} 320 80 0 1 {name=l20 lab=vss}
T {equal fins: duty near 50% at tt} 450 70 0 0 0.2 0.2 {}
C {capa.sym} -400 250 0 0 {name=Cwire_gate_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -400 220 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} -400 280 0 0 {name=l22 lab=vss}
C {capa.sym} 100 250 0 0 {name=Cwire_stage_p value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 100 220 0 0 {name=l23 lab=stage_p}
C {lab_pin.sym} 100 280 0 0 {name=l24 lab=vss}
C {capa.sym} -700 400 0 0 {name=Ccouple_n value="\{1.5f*cscale\}" m=1}
C {lab_pin.sym} -700 370 0 0 {name=l25 lab=inn}
C {lab_pin.sym} -700 430 0 0 {name=l26 lab=gate_n}
T {same as the inp path} -680 390 0 0 0.2 0.2 {}
C {res.sym} -500 400 0 0 {name=Rself_n value="\{2meg*rscale\}" m=1}
C {lab_pin.sym} -500 370 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} -500 430 0 0 {name=l28 lab=stage_n}
T {same as the inp path} -480 390 0 0 0.2 0.2 {}
C {pfet.sym} -200 320 2 1 {name=Nreplica1_p model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -180 350 0 1 {name=l29 lab=stage_n}
C {lab_pin.sym} -180 290 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -220 320 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} -180 320 0 1 {name=l32 lab=vdd}
T {same as the inp path} -50 310 0 0 0.2 0.2 {}
C {nfet.sym} -200 480 0 0 {name=Nreplica1_n model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -180 450 0 1 {name=l33 lab=stage_n}
C {lab_pin.sym} -180 510 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -220 480 0 0 {name=l35 lab=gate_n}
C {lab_pin.sym} -180 480 0 1 {name=l36 lab=vss}
T {same as the inp path} -50 470 0 0 0.2 0.2 {}
C {pfet.sym} 300 320 2 1 {name=Nreplica2_p model=pmos_slvt l=20n nfin=5}
C {lab_pin.sym} 320 350 0 1 {name=l37 lab=replica}
C {lab_pin.sym} 320 290 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 280 320 0 0 {name=l39 lab=stage_n}
C {lab_pin.sym} 320 320 0 1 {name=l40 lab=vdd}
T {same as the inp path} 450 310 0 0 0.2 0.2 {}
C {nfet.sym} 300 480 0 0 {name=Nreplica2_n model=nmos_slvt l=20n nfin=5}
C {lab_pin.sym} 320 450 0 1 {name=l41 lab=replica}
C {lab_pin.sym} 320 510 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l43 lab=stage_n}
C {lab_pin.sym} 320 480 0 1 {name=l44 lab=vss}
T {same as the inp path} 450 470 0 0 0.2 0.2 {}
C {capa.sym} -400 650 0 0 {name=Cwire_gate_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} -400 620 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} -400 680 0 0 {name=l46 lab=vss}
C {capa.sym} 100 650 0 0 {name=Cwire_stage_n value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 100 620 0 0 {name=l47 lab=stage_n}
C {lab_pin.sym} 100 680 0 0 {name=l48 lab=vss}
C {capa.sym} 600 650 0 0 {name=Cwire_replica value="\{0.15f*cscale*wscale\}" m=1}
C {lab_pin.sym} 600 620 0 0 {name=l49 lab=replica}
C {lab_pin.sym} 600 680 0 0 {name=l50 lab=vss}
T {The inn path is an unloaded copy of the inp path, so both inputs present the same load to the ring} -700 850 0 0 0.2 0.2 {}
