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
C {capa.sym} -1200 -200 0 0 {name=Ccouple_p value="\{8f*cscale\}" m=1}
C {lab_pin.sym} -1200 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -1200 -170 0 0 {name=l2 lab=gate_p}
T {coupling: about 80% of the ring swing reaches the gate} -1180 -210 0 0 0.2 0.2 {}
C {res.sym} -1000 -200 0 0 {name=Rself_p value="\{100k*rscale\}" m=1}
C {lab_pin.sym} -1000 -230 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} -1000 -170 0 0 {name=l4 lab=stage_p}
T {self-bias: the gate settles within 2 ns of start-up} -980 -210 0 0 0.2 0.2 {}
C {capa.sym} -1200 250 0 0 {name=Ccouple_n value="\{8f*cscale\}" m=1}
C {lab_pin.sym} -1200 220 0 0 {name=l69 lab=inn}
C {lab_pin.sym} -1200 280 0 0 {name=l70 lab=gate_n}
C {res.sym} -1000 250 0 0 {name=Rself_n value="\{100k*rscale\}" m=1}
C {lab_pin.sym} -1000 220 0 0 {name=l71 lab=gate_n}
C {lab_pin.sym} -1000 280 0 0 {name=l72 lab=stage_n}
C {pfet.sym} -640 -200 2 1 {name=Nfirst_p_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 -170 0 1 {name=l600 lab=stage_p}
C {lab_pin.sym} -660 -200 0 0 {name=l601 lab=gate_p}
C {lab_pin.sym} -620 -230 0 1 {name=l602 lab=vdd}
C {lab_pin.sym} -620 -200 0 1 {name=l603 lab=vdd}
T {16 one-fin units a side: each offset moves the trip point by 1/16} -580 -160 0 0 0.2 0.2 {}
C {nfet.sym} -640 -50 0 0 {name=Nfirst_p_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 -80 0 1 {name=l604 lab=stage_p}
C {lab_pin.sym} -660 -50 0 0 {name=l605 lab=gate_p}
C {lab_pin.sym} -620 -20 0 1 {name=l606 lab=vss}
C {lab_pin.sym} -620 -50 0 1 {name=l607 lab=vss}
C {pfet.sym} -480 -200 2 1 {name=Nfirst_p_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 -170 0 1 {name=l608 lab=stage_p}
C {lab_pin.sym} -500 -200 0 0 {name=l609 lab=gate_p}
C {lab_pin.sym} -460 -230 0 1 {name=l610 lab=vdd}
C {lab_pin.sym} -460 -200 0 1 {name=l611 lab=vdd}
C {nfet.sym} -480 -50 0 0 {name=Nfirst_p_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 -80 0 1 {name=l612 lab=stage_p}
C {lab_pin.sym} -500 -50 0 0 {name=l613 lab=gate_p}
C {lab_pin.sym} -460 -20 0 1 {name=l614 lab=vss}
C {lab_pin.sym} -460 -50 0 1 {name=l615 lab=vss}
C {pfet.sym} -320 -200 2 1 {name=Nfirst_p_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 -170 0 1 {name=l616 lab=stage_p}
C {lab_pin.sym} -340 -200 0 0 {name=l617 lab=gate_p}
C {lab_pin.sym} -300 -230 0 1 {name=l618 lab=vdd}
C {lab_pin.sym} -300 -200 0 1 {name=l619 lab=vdd}
C {nfet.sym} -320 -50 0 0 {name=Nfirst_p_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 -80 0 1 {name=l620 lab=stage_p}
C {lab_pin.sym} -340 -50 0 0 {name=l621 lab=gate_p}
C {lab_pin.sym} -300 -20 0 1 {name=l622 lab=vss}
C {lab_pin.sym} -300 -50 0 1 {name=l623 lab=vss}
C {pfet.sym} -160 -200 2 1 {name=Nfirst_p_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 -170 0 1 {name=l624 lab=stage_p}
C {lab_pin.sym} -180 -200 0 0 {name=l625 lab=gate_p}
C {lab_pin.sym} -140 -230 0 1 {name=l626 lab=vdd}
C {lab_pin.sym} -140 -200 0 1 {name=l627 lab=vdd}
C {nfet.sym} -160 -50 0 0 {name=Nfirst_p_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 -80 0 1 {name=l628 lab=stage_p}
C {lab_pin.sym} -180 -50 0 0 {name=l629 lab=gate_p}
C {lab_pin.sym} -140 -20 0 1 {name=l630 lab=vss}
C {lab_pin.sym} -140 -50 0 1 {name=l631 lab=vss}
C {pfet.sym} 0 -200 2 1 {name=Nfirst_p_p5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -170 0 1 {name=l632 lab=stage_p}
C {lab_pin.sym} -20 -200 0 0 {name=l633 lab=gate_p}
C {lab_pin.sym} 20 -230 0 1 {name=l634 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l635 lab=vdd}
C {nfet.sym} 0 -50 0 0 {name=Nfirst_p_n5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -80 0 1 {name=l636 lab=stage_p}
C {lab_pin.sym} -20 -50 0 0 {name=l637 lab=gate_p}
C {lab_pin.sym} 20 -20 0 1 {name=l638 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l639 lab=vss}
C {pfet.sym} 160 -200 2 1 {name=Nfirst_p_p6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 -170 0 1 {name=l640 lab=stage_p}
C {lab_pin.sym} 140 -200 0 0 {name=l641 lab=gate_p}
C {lab_pin.sym} 180 -230 0 1 {name=l642 lab=vdd}
C {lab_pin.sym} 180 -200 0 1 {name=l643 lab=vdd}
C {nfet.sym} 160 -50 0 0 {name=Nfirst_p_n6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 -80 0 1 {name=l644 lab=stage_p}
C {lab_pin.sym} 140 -50 0 0 {name=l645 lab=gate_p}
C {lab_pin.sym} 180 -20 0 1 {name=l646 lab=vss}
C {lab_pin.sym} 180 -50 0 1 {name=l647 lab=vss}
C {pfet.sym} 320 -200 2 1 {name=Nfirst_p_p7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 -170 0 1 {name=l648 lab=stage_p}
C {lab_pin.sym} 300 -200 0 0 {name=l649 lab=gate_p}
C {lab_pin.sym} 340 -230 0 1 {name=l650 lab=vdd}
C {lab_pin.sym} 340 -200 0 1 {name=l651 lab=vdd}
C {nfet.sym} 320 -50 0 0 {name=Nfirst_p_n7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 -80 0 1 {name=l652 lab=stage_p}
C {lab_pin.sym} 300 -50 0 0 {name=l653 lab=gate_p}
C {lab_pin.sym} 340 -20 0 1 {name=l654 lab=vss}
C {lab_pin.sym} 340 -50 0 1 {name=l655 lab=vss}
C {pfet.sym} 480 -200 2 1 {name=Nfirst_p_p8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 -170 0 1 {name=l656 lab=stage_p}
C {lab_pin.sym} 460 -200 0 0 {name=l657 lab=gate_p}
C {lab_pin.sym} 500 -230 0 1 {name=l658 lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l659 lab=vdd}
C {nfet.sym} 480 -50 0 0 {name=Nfirst_p_n8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 -80 0 1 {name=l660 lab=stage_p}
C {lab_pin.sym} 460 -50 0 0 {name=l661 lab=gate_p}
C {lab_pin.sym} 500 -20 0 1 {name=l662 lab=vss}
C {lab_pin.sym} 500 -50 0 1 {name=l663 lab=vss}
C {pfet.sym} 640 -200 2 1 {name=Nfirst_p_p9 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 660 -170 0 1 {name=l664 lab=stage_p}
C {lab_pin.sym} 620 -200 0 0 {name=l665 lab=gate_p}
C {lab_pin.sym} 660 -230 0 1 {name=l666 lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=l667 lab=vdd}
C {nfet.sym} 640 -50 0 0 {name=Nfirst_p_n9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 660 -80 0 1 {name=l668 lab=stage_p}
C {lab_pin.sym} 620 -50 0 0 {name=l669 lab=gate_p}
C {lab_pin.sym} 660 -20 0 1 {name=l670 lab=vss}
C {lab_pin.sym} 660 -50 0 1 {name=l671 lab=vss}
C {pfet.sym} 800 -200 2 1 {name=Nfirst_p_p10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 -170 0 1 {name=l672 lab=stage_p}
C {lab_pin.sym} 780 -200 0 0 {name=l673 lab=gate_p}
C {lab_pin.sym} 820 -230 0 1 {name=l674 lab=vdd}
C {lab_pin.sym} 820 -200 0 1 {name=l675 lab=vdd}
C {nfet.sym} 800 -50 0 0 {name=Nfirst_p_n10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 -80 0 1 {name=l676 lab=stage_p}
C {lab_pin.sym} 780 -50 0 0 {name=l677 lab=gate_p}
C {lab_pin.sym} 820 -20 0 1 {name=l678 lab=vss}
C {lab_pin.sym} 820 -50 0 1 {name=l679 lab=vss}
C {pfet.sym} 960 -200 2 1 {name=Nfirst_p_p11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 -170 0 1 {name=l680 lab=stage_p}
C {lab_pin.sym} 940 -200 0 0 {name=l681 lab=gate_p}
C {lab_pin.sym} 980 -230 0 1 {name=l682 lab=vdd}
C {lab_pin.sym} 980 -200 0 1 {name=l683 lab=vdd}
C {nfet.sym} 960 -50 0 0 {name=Nfirst_p_n11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 -80 0 1 {name=l684 lab=stage_p}
C {lab_pin.sym} 940 -50 0 0 {name=l685 lab=gate_p}
C {lab_pin.sym} 980 -20 0 1 {name=l686 lab=vss}
C {lab_pin.sym} 980 -50 0 1 {name=l687 lab=vss}
C {pfet.sym} 1120 -200 2 1 {name=Nfirst_p_p12 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 -170 0 1 {name=l688 lab=stage_p}
C {lab_pin.sym} 1100 -200 0 0 {name=l689 lab=gate_p}
C {lab_pin.sym} 1140 -230 0 1 {name=l690 lab=vdd}
C {lab_pin.sym} 1140 -200 0 1 {name=l691 lab=vdd}
C {nfet.sym} 1120 -50 0 0 {name=Nfirst_p_n12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 -80 0 1 {name=l692 lab=stage_p}
C {lab_pin.sym} 1100 -50 0 0 {name=l693 lab=gate_p}
C {lab_pin.sym} 1140 -20 0 1 {name=l694 lab=vss}
C {lab_pin.sym} 1140 -50 0 1 {name=l695 lab=vss}
C {pfet.sym} 1280 -200 2 1 {name=Nfirst_p_p13 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 -170 0 1 {name=l696 lab=stage_p}
C {lab_pin.sym} 1260 -200 0 0 {name=l697 lab=gate_p}
C {lab_pin.sym} 1300 -230 0 1 {name=l698 lab=vdd}
C {lab_pin.sym} 1300 -200 0 1 {name=l699 lab=vdd}
C {nfet.sym} 1280 -50 0 0 {name=Nfirst_p_n13 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 -80 0 1 {name=l700 lab=stage_p}
C {lab_pin.sym} 1260 -50 0 0 {name=l701 lab=gate_p}
C {lab_pin.sym} 1300 -20 0 1 {name=l702 lab=vss}
C {lab_pin.sym} 1300 -50 0 1 {name=l703 lab=vss}
C {pfet.sym} 1440 -200 2 1 {name=Nfirst_p_p14 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 -170 0 1 {name=l704 lab=stage_p}
C {lab_pin.sym} 1420 -200 0 0 {name=l705 lab=gate_p}
C {lab_pin.sym} 1460 -230 0 1 {name=l706 lab=vdd}
C {lab_pin.sym} 1460 -200 0 1 {name=l707 lab=vdd}
C {nfet.sym} 1440 -50 0 0 {name=Nfirst_p_n14 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 -80 0 1 {name=l708 lab=stage_p}
C {lab_pin.sym} 1420 -50 0 0 {name=l709 lab=gate_p}
C {lab_pin.sym} 1460 -20 0 1 {name=l710 lab=vss}
C {lab_pin.sym} 1460 -50 0 1 {name=l711 lab=vss}
C {pfet.sym} 1600 -200 2 1 {name=Nfirst_p_p15 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 -170 0 1 {name=l712 lab=stage_p}
C {lab_pin.sym} 1580 -200 0 0 {name=l713 lab=gate_p}
C {lab_pin.sym} 1620 -230 0 1 {name=l714 lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l715 lab=vdd}
C {nfet.sym} 1600 -50 0 0 {name=Nfirst_p_n15 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 -80 0 1 {name=l716 lab=stage_p}
C {lab_pin.sym} 1580 -50 0 0 {name=l717 lab=gate_p}
C {lab_pin.sym} 1620 -20 0 1 {name=l718 lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l719 lab=vss}
C {pfet.sym} 1760 -200 2 1 {name=Nfirst_p_p16 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 -170 0 1 {name=l720 lab=stage_p}
C {lab_pin.sym} 1740 -200 0 0 {name=l721 lab=gate_p}
C {lab_pin.sym} 1780 -230 0 1 {name=l722 lab=vdd}
C {lab_pin.sym} 1780 -200 0 1 {name=l723 lab=vdd}
C {nfet.sym} 1760 -50 0 0 {name=Nfirst_p_n16 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 -80 0 1 {name=l724 lab=stage_p}
C {lab_pin.sym} 1740 -50 0 0 {name=l725 lab=gate_p}
C {lab_pin.sym} 1780 -20 0 1 {name=l726 lab=vss}
C {lab_pin.sym} 1780 -50 0 1 {name=l727 lab=vss}
C {pfet.sym} -640 250 2 1 {name=Nfirst_n_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 280 0 1 {name=l728 lab=stage_n}
C {lab_pin.sym} -660 250 0 0 {name=l729 lab=gate_n}
C {lab_pin.sym} -620 220 0 1 {name=l730 lab=vdd}
C {lab_pin.sym} -620 250 0 1 {name=l731 lab=vdd}
C {nfet.sym} -640 400 0 0 {name=Nfirst_n_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -620 370 0 1 {name=l732 lab=stage_n}
C {lab_pin.sym} -660 400 0 0 {name=l733 lab=gate_n}
C {lab_pin.sym} -620 430 0 1 {name=l734 lab=vss}
C {lab_pin.sym} -620 400 0 1 {name=l735 lab=vss}
C {pfet.sym} -480 250 2 1 {name=Nfirst_n_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 280 0 1 {name=l736 lab=stage_n}
C {lab_pin.sym} -500 250 0 0 {name=l737 lab=gate_n}
C {lab_pin.sym} -460 220 0 1 {name=l738 lab=vdd}
C {lab_pin.sym} -460 250 0 1 {name=l739 lab=vdd}
C {nfet.sym} -480 400 0 0 {name=Nfirst_n_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -460 370 0 1 {name=l740 lab=stage_n}
C {lab_pin.sym} -500 400 0 0 {name=l741 lab=gate_n}
C {lab_pin.sym} -460 430 0 1 {name=l742 lab=vss}
C {lab_pin.sym} -460 400 0 1 {name=l743 lab=vss}
C {pfet.sym} -320 250 2 1 {name=Nfirst_n_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 280 0 1 {name=l744 lab=stage_n}
C {lab_pin.sym} -340 250 0 0 {name=l745 lab=gate_n}
C {lab_pin.sym} -300 220 0 1 {name=l746 lab=vdd}
C {lab_pin.sym} -300 250 0 1 {name=l747 lab=vdd}
C {nfet.sym} -320 400 0 0 {name=Nfirst_n_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -300 370 0 1 {name=l748 lab=stage_n}
C {lab_pin.sym} -340 400 0 0 {name=l749 lab=gate_n}
C {lab_pin.sym} -300 430 0 1 {name=l750 lab=vss}
C {lab_pin.sym} -300 400 0 1 {name=l751 lab=vss}
C {pfet.sym} -160 250 2 1 {name=Nfirst_n_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 280 0 1 {name=l752 lab=stage_n}
C {lab_pin.sym} -180 250 0 0 {name=l753 lab=gate_n}
C {lab_pin.sym} -140 220 0 1 {name=l754 lab=vdd}
C {lab_pin.sym} -140 250 0 1 {name=l755 lab=vdd}
C {nfet.sym} -160 400 0 0 {name=Nfirst_n_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -140 370 0 1 {name=l756 lab=stage_n}
C {lab_pin.sym} -180 400 0 0 {name=l757 lab=gate_n}
C {lab_pin.sym} -140 430 0 1 {name=l758 lab=vss}
C {lab_pin.sym} -140 400 0 1 {name=l759 lab=vss}
C {pfet.sym} 0 250 2 1 {name=Nfirst_n_p5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 280 0 1 {name=l760 lab=stage_n}
C {lab_pin.sym} -20 250 0 0 {name=l761 lab=gate_n}
C {lab_pin.sym} 20 220 0 1 {name=l762 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l763 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nfirst_n_n5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 1 {name=l764 lab=stage_n}
C {lab_pin.sym} -20 400 0 0 {name=l765 lab=gate_n}
C {lab_pin.sym} 20 430 0 1 {name=l766 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l767 lab=vss}
C {pfet.sym} 160 250 2 1 {name=Nfirst_n_p6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 280 0 1 {name=l768 lab=stage_n}
C {lab_pin.sym} 140 250 0 0 {name=l769 lab=gate_n}
C {lab_pin.sym} 180 220 0 1 {name=l770 lab=vdd}
C {lab_pin.sym} 180 250 0 1 {name=l771 lab=vdd}
C {nfet.sym} 160 400 0 0 {name=Nfirst_n_n6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 180 370 0 1 {name=l772 lab=stage_n}
C {lab_pin.sym} 140 400 0 0 {name=l773 lab=gate_n}
C {lab_pin.sym} 180 430 0 1 {name=l774 lab=vss}
C {lab_pin.sym} 180 400 0 1 {name=l775 lab=vss}
C {pfet.sym} 320 250 2 1 {name=Nfirst_n_p7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 280 0 1 {name=l776 lab=stage_n}
C {lab_pin.sym} 300 250 0 0 {name=l777 lab=gate_n}
C {lab_pin.sym} 340 220 0 1 {name=l778 lab=vdd}
C {lab_pin.sym} 340 250 0 1 {name=l779 lab=vdd}
C {nfet.sym} 320 400 0 0 {name=Nfirst_n_n7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 340 370 0 1 {name=l780 lab=stage_n}
C {lab_pin.sym} 300 400 0 0 {name=l781 lab=gate_n}
C {lab_pin.sym} 340 430 0 1 {name=l782 lab=vss}
C {lab_pin.sym} 340 400 0 1 {name=l783 lab=vss}
C {pfet.sym} 480 250 2 1 {name=Nfirst_n_p8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 280 0 1 {name=l784 lab=stage_n}
C {lab_pin.sym} 460 250 0 0 {name=l785 lab=gate_n}
C {lab_pin.sym} 500 220 0 1 {name=l786 lab=vdd}
C {lab_pin.sym} 500 250 0 1 {name=l787 lab=vdd}
C {nfet.sym} 480 400 0 0 {name=Nfirst_n_n8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 500 370 0 1 {name=l788 lab=stage_n}
C {lab_pin.sym} 460 400 0 0 {name=l789 lab=gate_n}
C {lab_pin.sym} 500 430 0 1 {name=l790 lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l791 lab=vss}
C {pfet.sym} 640 250 2 1 {name=Nfirst_n_p9 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 660 280 0 1 {name=l792 lab=stage_n}
C {lab_pin.sym} 620 250 0 0 {name=l793 lab=gate_n}
C {lab_pin.sym} 660 220 0 1 {name=l794 lab=vdd}
C {lab_pin.sym} 660 250 0 1 {name=l795 lab=vdd}
C {nfet.sym} 640 400 0 0 {name=Nfirst_n_n9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 660 370 0 1 {name=l796 lab=stage_n}
C {lab_pin.sym} 620 400 0 0 {name=l797 lab=gate_n}
C {lab_pin.sym} 660 430 0 1 {name=l798 lab=vss}
C {lab_pin.sym} 660 400 0 1 {name=l799 lab=vss}
C {pfet.sym} 800 250 2 1 {name=Nfirst_n_p10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 280 0 1 {name=l800 lab=stage_n}
C {lab_pin.sym} 780 250 0 0 {name=l801 lab=gate_n}
C {lab_pin.sym} 820 220 0 1 {name=l802 lab=vdd}
C {lab_pin.sym} 820 250 0 1 {name=l803 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=Nfirst_n_n10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l804 lab=stage_n}
C {lab_pin.sym} 780 400 0 0 {name=l805 lab=gate_n}
C {lab_pin.sym} 820 430 0 1 {name=l806 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l807 lab=vss}
C {pfet.sym} 960 250 2 1 {name=Nfirst_n_p11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 280 0 1 {name=l808 lab=stage_n}
C {lab_pin.sym} 940 250 0 0 {name=l809 lab=gate_n}
C {lab_pin.sym} 980 220 0 1 {name=l810 lab=vdd}
C {lab_pin.sym} 980 250 0 1 {name=l811 lab=vdd}
C {nfet.sym} 960 400 0 0 {name=Nfirst_n_n11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 980 370 0 1 {name=l812 lab=stage_n}
C {lab_pin.sym} 940 400 0 0 {name=l813 lab=gate_n}
C {lab_pin.sym} 980 430 0 1 {name=l814 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l815 lab=vss}
C {pfet.sym} 1120 250 2 1 {name=Nfirst_n_p12 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 280 0 1 {name=l816 lab=stage_n}
C {lab_pin.sym} 1100 250 0 0 {name=l817 lab=gate_n}
C {lab_pin.sym} 1140 220 0 1 {name=l818 lab=vdd}
C {lab_pin.sym} 1140 250 0 1 {name=l819 lab=vdd}
C {nfet.sym} 1120 400 0 0 {name=Nfirst_n_n12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1140 370 0 1 {name=l820 lab=stage_n}
C {lab_pin.sym} 1100 400 0 0 {name=l821 lab=gate_n}
C {lab_pin.sym} 1140 430 0 1 {name=l822 lab=vss}
C {lab_pin.sym} 1140 400 0 1 {name=l823 lab=vss}
C {pfet.sym} 1280 250 2 1 {name=Nfirst_n_p13 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 280 0 1 {name=l824 lab=stage_n}
C {lab_pin.sym} 1260 250 0 0 {name=l825 lab=gate_n}
C {lab_pin.sym} 1300 220 0 1 {name=l826 lab=vdd}
C {lab_pin.sym} 1300 250 0 1 {name=l827 lab=vdd}
C {nfet.sym} 1280 400 0 0 {name=Nfirst_n_n13 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1300 370 0 1 {name=l828 lab=stage_n}
C {lab_pin.sym} 1260 400 0 0 {name=l829 lab=gate_n}
C {lab_pin.sym} 1300 430 0 1 {name=l830 lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l831 lab=vss}
C {pfet.sym} 1440 250 2 1 {name=Nfirst_n_p14 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 280 0 1 {name=l832 lab=stage_n}
C {lab_pin.sym} 1420 250 0 0 {name=l833 lab=gate_n}
C {lab_pin.sym} 1460 220 0 1 {name=l834 lab=vdd}
C {lab_pin.sym} 1460 250 0 1 {name=l835 lab=vdd}
C {nfet.sym} 1440 400 0 0 {name=Nfirst_n_n14 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1460 370 0 1 {name=l836 lab=stage_n}
C {lab_pin.sym} 1420 400 0 0 {name=l837 lab=gate_n}
C {lab_pin.sym} 1460 430 0 1 {name=l838 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l839 lab=vss}
C {pfet.sym} 1600 250 2 1 {name=Nfirst_n_p15 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 280 0 1 {name=l840 lab=stage_n}
C {lab_pin.sym} 1580 250 0 0 {name=l841 lab=gate_n}
C {lab_pin.sym} 1620 220 0 1 {name=l842 lab=vdd}
C {lab_pin.sym} 1620 250 0 1 {name=l843 lab=vdd}
C {nfet.sym} 1600 400 0 0 {name=Nfirst_n_n15 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1620 370 0 1 {name=l844 lab=stage_n}
C {lab_pin.sym} 1580 400 0 0 {name=l845 lab=gate_n}
C {lab_pin.sym} 1620 430 0 1 {name=l846 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l847 lab=vss}
C {pfet.sym} 1760 250 2 1 {name=Nfirst_n_p16 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 280 0 1 {name=l848 lab=stage_n}
C {lab_pin.sym} 1740 250 0 0 {name=l849 lab=gate_n}
C {lab_pin.sym} 1780 220 0 1 {name=l850 lab=vdd}
C {lab_pin.sym} 1780 250 0 1 {name=l851 lab=vdd}
C {nfet.sym} 1760 400 0 0 {name=Nfirst_n_n16 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1780 370 0 1 {name=l852 lab=stage_n}
C {lab_pin.sym} 1740 400 0 0 {name=l853 lab=gate_n}
C {lab_pin.sym} 1780 430 0 1 {name=l854 lab=vss}
C {lab_pin.sym} 1780 400 0 1 {name=l855 lab=vss}
T {CROSS COUPLING} -1400 560 0 0 0.2 0.2 {}
T {4 one-fin units a side, a quarter of the first stage: the pair regenerates at the crossing of stage_p and stage_n but cannot hold a state against the self-bias} -100 560 0 0 0.2 0.2 {}
C {pfet.sym} -1000 650 2 1 {name=Nlatch_p_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -980 680 0 1 {name=l856 lab=stage_n}
C {lab_pin.sym} -1020 650 0 0 {name=l857 lab=stage_p}
C {lab_pin.sym} -980 620 0 1 {name=l858 lab=vdd}
C {lab_pin.sym} -980 650 0 1 {name=l859 lab=vdd}
C {nfet.sym} -1000 800 0 0 {name=Nlatch_p_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -980 770 0 1 {name=l860 lab=stage_n}
C {lab_pin.sym} -1020 800 0 0 {name=l861 lab=stage_p}
C {lab_pin.sym} -980 830 0 1 {name=l862 lab=vss}
C {lab_pin.sym} -980 800 0 1 {name=l863 lab=vss}
C {pfet.sym} -700 650 2 1 {name=Nlatch_p_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -680 680 0 1 {name=l864 lab=stage_n}
C {lab_pin.sym} -720 650 0 0 {name=l865 lab=stage_p}
C {lab_pin.sym} -680 620 0 1 {name=l866 lab=vdd}
C {lab_pin.sym} -680 650 0 1 {name=l867 lab=vdd}
C {nfet.sym} -700 800 0 0 {name=Nlatch_p_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -680 770 0 1 {name=l868 lab=stage_n}
C {lab_pin.sym} -720 800 0 0 {name=l869 lab=stage_p}
C {lab_pin.sym} -680 830 0 1 {name=l870 lab=vss}
C {lab_pin.sym} -680 800 0 1 {name=l871 lab=vss}
C {pfet.sym} -400 650 2 1 {name=Nlatch_p_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -380 680 0 1 {name=l872 lab=stage_n}
C {lab_pin.sym} -420 650 0 0 {name=l873 lab=stage_p}
C {lab_pin.sym} -380 620 0 1 {name=l874 lab=vdd}
C {lab_pin.sym} -380 650 0 1 {name=l875 lab=vdd}
C {nfet.sym} -400 800 0 0 {name=Nlatch_p_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -380 770 0 1 {name=l876 lab=stage_n}
C {lab_pin.sym} -420 800 0 0 {name=l877 lab=stage_p}
C {lab_pin.sym} -380 830 0 1 {name=l878 lab=vss}
C {lab_pin.sym} -380 800 0 1 {name=l879 lab=vss}
C {pfet.sym} -100 650 2 1 {name=Nlatch_p_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -80 680 0 1 {name=l880 lab=stage_n}
C {lab_pin.sym} -120 650 0 0 {name=l881 lab=stage_p}
C {lab_pin.sym} -80 620 0 1 {name=l882 lab=vdd}
C {lab_pin.sym} -80 650 0 1 {name=l883 lab=vdd}
C {nfet.sym} -100 800 0 0 {name=Nlatch_p_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -80 770 0 1 {name=l884 lab=stage_n}
C {lab_pin.sym} -120 800 0 0 {name=l885 lab=stage_p}
C {lab_pin.sym} -80 830 0 1 {name=l886 lab=vss}
C {lab_pin.sym} -80 800 0 1 {name=l887 lab=vss}
C {pfet.sym} 200 650 2 1 {name=Nlatch_n_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 680 0 1 {name=l888 lab=stage_p}
C {lab_pin.sym} 180 650 0 0 {name=l889 lab=stage_n}
C {lab_pin.sym} 220 620 0 1 {name=l890 lab=vdd}
C {lab_pin.sym} 220 650 0 1 {name=l891 lab=vdd}
C {nfet.sym} 200 800 0 0 {name=Nlatch_n_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 220 770 0 1 {name=l892 lab=stage_p}
C {lab_pin.sym} 180 800 0 0 {name=l893 lab=stage_n}
C {lab_pin.sym} 220 830 0 1 {name=l894 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l895 lab=vss}
C {pfet.sym} 500 650 2 1 {name=Nlatch_n_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 680 0 1 {name=l896 lab=stage_p}
C {lab_pin.sym} 480 650 0 0 {name=l897 lab=stage_n}
C {lab_pin.sym} 520 620 0 1 {name=l898 lab=vdd}
C {lab_pin.sym} 520 650 0 1 {name=l899 lab=vdd}
C {nfet.sym} 500 800 0 0 {name=Nlatch_n_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 770 0 1 {name=l900 lab=stage_p}
C {lab_pin.sym} 480 800 0 0 {name=l901 lab=stage_n}
C {lab_pin.sym} 520 830 0 1 {name=l902 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l903 lab=vss}
C {pfet.sym} 800 650 2 1 {name=Nlatch_n_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 680 0 1 {name=l904 lab=stage_p}
C {lab_pin.sym} 780 650 0 0 {name=l905 lab=stage_n}
C {lab_pin.sym} 820 620 0 1 {name=l906 lab=vdd}
C {lab_pin.sym} 820 650 0 1 {name=l907 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=Nlatch_n_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l908 lab=stage_p}
C {lab_pin.sym} 780 800 0 0 {name=l909 lab=stage_n}
C {lab_pin.sym} 820 830 0 1 {name=l910 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l911 lab=vss}
C {pfet.sym} 1100 650 2 1 {name=Nlatch_n_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 680 0 1 {name=l912 lab=stage_p}
C {lab_pin.sym} 1080 650 0 0 {name=l913 lab=stage_n}
C {lab_pin.sym} 1120 620 0 1 {name=l914 lab=vdd}
C {lab_pin.sym} 1120 650 0 1 {name=l915 lab=vdd}
C {nfet.sym} 1100 800 0 0 {name=Nlatch_n_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1120 770 0 1 {name=l916 lab=stage_p}
C {lab_pin.sym} 1080 800 0 0 {name=l917 lab=stage_n}
C {lab_pin.sym} 1120 830 0 1 {name=l918 lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l919 lab=vss}
T {SECOND STAGE} -1400 1100 0 0 0.2 0.2 {}
C {pfet.sym} -1050 1150 2 1 {name=Nsecond_p_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -1030 1180 0 1 {name=l920 lab=outp}
C {lab_pin.sym} -1070 1150 0 0 {name=l921 lab=stage_p}
C {lab_pin.sym} -1030 1120 0 1 {name=l922 lab=vdd}
C {lab_pin.sym} -1030 1150 0 1 {name=l923 lab=vdd}
T {12 one-fin units a type, so one unit's offset moves a twelfth of the current that drives the 10 fF load} -990 1190 0 0 0.2 0.2 {}
C {nfet.sym} -1050 1300 0 0 {name=Nsecond_p_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -1030 1270 0 1 {name=l924 lab=outp}
C {lab_pin.sym} -1070 1300 0 0 {name=l925 lab=stage_p}
C {lab_pin.sym} -1030 1330 0 1 {name=l926 lab=vss}
C {lab_pin.sym} -1030 1300 0 1 {name=l927 lab=vss}
C {pfet.sym} -890 1150 2 1 {name=Nsecond_p_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -870 1180 0 1 {name=l928 lab=outp}
C {lab_pin.sym} -910 1150 0 0 {name=l929 lab=stage_p}
C {lab_pin.sym} -870 1120 0 1 {name=l930 lab=vdd}
C {lab_pin.sym} -870 1150 0 1 {name=l931 lab=vdd}
C {nfet.sym} -890 1300 0 0 {name=Nsecond_p_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -870 1270 0 1 {name=l932 lab=outp}
C {lab_pin.sym} -910 1300 0 0 {name=l933 lab=stage_p}
C {lab_pin.sym} -870 1330 0 1 {name=l934 lab=vss}
C {lab_pin.sym} -870 1300 0 1 {name=l935 lab=vss}
C {pfet.sym} -730 1150 2 1 {name=Nsecond_p_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -710 1180 0 1 {name=l936 lab=outp}
C {lab_pin.sym} -750 1150 0 0 {name=l937 lab=stage_p}
C {lab_pin.sym} -710 1120 0 1 {name=l938 lab=vdd}
C {lab_pin.sym} -710 1150 0 1 {name=l939 lab=vdd}
C {nfet.sym} -730 1300 0 0 {name=Nsecond_p_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -710 1270 0 1 {name=l940 lab=outp}
C {lab_pin.sym} -750 1300 0 0 {name=l941 lab=stage_p}
C {lab_pin.sym} -710 1330 0 1 {name=l942 lab=vss}
C {lab_pin.sym} -710 1300 0 1 {name=l943 lab=vss}
C {pfet.sym} -570 1150 2 1 {name=Nsecond_p_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -550 1180 0 1 {name=l944 lab=outp}
C {lab_pin.sym} -590 1150 0 0 {name=l945 lab=stage_p}
C {lab_pin.sym} -550 1120 0 1 {name=l946 lab=vdd}
C {lab_pin.sym} -550 1150 0 1 {name=l947 lab=vdd}
C {nfet.sym} -570 1300 0 0 {name=Nsecond_p_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -550 1270 0 1 {name=l948 lab=outp}
C {lab_pin.sym} -590 1300 0 0 {name=l949 lab=stage_p}
C {lab_pin.sym} -550 1330 0 1 {name=l950 lab=vss}
C {lab_pin.sym} -550 1300 0 1 {name=l951 lab=vss}
C {pfet.sym} -410 1150 2 1 {name=Nsecond_p_p5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -390 1180 0 1 {name=l952 lab=outp}
C {lab_pin.sym} -430 1150 0 0 {name=l953 lab=stage_p}
C {lab_pin.sym} -390 1120 0 1 {name=l954 lab=vdd}
C {lab_pin.sym} -390 1150 0 1 {name=l955 lab=vdd}
C {nfet.sym} -410 1300 0 0 {name=Nsecond_p_n5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -390 1270 0 1 {name=l956 lab=outp}
C {lab_pin.sym} -430 1300 0 0 {name=l957 lab=stage_p}
C {lab_pin.sym} -390 1330 0 1 {name=l958 lab=vss}
C {lab_pin.sym} -390 1300 0 1 {name=l959 lab=vss}
C {pfet.sym} -250 1150 2 1 {name=Nsecond_p_p6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -230 1180 0 1 {name=l960 lab=outp}
C {lab_pin.sym} -270 1150 0 0 {name=l961 lab=stage_p}
C {lab_pin.sym} -230 1120 0 1 {name=l962 lab=vdd}
C {lab_pin.sym} -230 1150 0 1 {name=l963 lab=vdd}
C {nfet.sym} -250 1300 0 0 {name=Nsecond_p_n6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -230 1270 0 1 {name=l964 lab=outp}
C {lab_pin.sym} -270 1300 0 0 {name=l965 lab=stage_p}
C {lab_pin.sym} -230 1330 0 1 {name=l966 lab=vss}
C {lab_pin.sym} -230 1300 0 1 {name=l967 lab=vss}
C {pfet.sym} -90 1150 2 1 {name=Nsecond_p_p7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} -70 1180 0 1 {name=l968 lab=outp}
C {lab_pin.sym} -110 1150 0 0 {name=l969 lab=stage_p}
C {lab_pin.sym} -70 1120 0 1 {name=l970 lab=vdd}
C {lab_pin.sym} -70 1150 0 1 {name=l971 lab=vdd}
C {nfet.sym} -90 1300 0 0 {name=Nsecond_p_n7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} -70 1270 0 1 {name=l972 lab=outp}
C {lab_pin.sym} -110 1300 0 0 {name=l973 lab=stage_p}
C {lab_pin.sym} -70 1330 0 1 {name=l974 lab=vss}
C {lab_pin.sym} -70 1300 0 1 {name=l975 lab=vss}
C {pfet.sym} 70 1150 2 1 {name=Nsecond_p_p8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 90 1180 0 1 {name=l976 lab=outp}
C {lab_pin.sym} 50 1150 0 0 {name=l977 lab=stage_p}
C {lab_pin.sym} 90 1120 0 1 {name=l978 lab=vdd}
C {lab_pin.sym} 90 1150 0 1 {name=l979 lab=vdd}
C {nfet.sym} 70 1300 0 0 {name=Nsecond_p_n8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 90 1270 0 1 {name=l980 lab=outp}
C {lab_pin.sym} 50 1300 0 0 {name=l981 lab=stage_p}
C {lab_pin.sym} 90 1330 0 1 {name=l982 lab=vss}
C {lab_pin.sym} 90 1300 0 1 {name=l983 lab=vss}
C {pfet.sym} 230 1150 2 1 {name=Nsecond_p_p9 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 250 1180 0 1 {name=l984 lab=outp}
C {lab_pin.sym} 210 1150 0 0 {name=l985 lab=stage_p}
C {lab_pin.sym} 250 1120 0 1 {name=l986 lab=vdd}
C {lab_pin.sym} 250 1150 0 1 {name=l987 lab=vdd}
C {nfet.sym} 230 1300 0 0 {name=Nsecond_p_n9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 250 1270 0 1 {name=l988 lab=outp}
C {lab_pin.sym} 210 1300 0 0 {name=l989 lab=stage_p}
C {lab_pin.sym} 250 1330 0 1 {name=l990 lab=vss}
C {lab_pin.sym} 250 1300 0 1 {name=l991 lab=vss}
C {pfet.sym} 390 1150 2 1 {name=Nsecond_p_p10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 410 1180 0 1 {name=l992 lab=outp}
C {lab_pin.sym} 370 1150 0 0 {name=l993 lab=stage_p}
C {lab_pin.sym} 410 1120 0 1 {name=l994 lab=vdd}
C {lab_pin.sym} 410 1150 0 1 {name=l995 lab=vdd}
C {nfet.sym} 390 1300 0 0 {name=Nsecond_p_n10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 410 1270 0 1 {name=l996 lab=outp}
C {lab_pin.sym} 370 1300 0 0 {name=l997 lab=stage_p}
C {lab_pin.sym} 410 1330 0 1 {name=l998 lab=vss}
C {lab_pin.sym} 410 1300 0 1 {name=l999 lab=vss}
C {pfet.sym} 550 1150 2 1 {name=Nsecond_p_p11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 1180 0 1 {name=l1000 lab=outp}
C {lab_pin.sym} 530 1150 0 0 {name=l1001 lab=stage_p}
C {lab_pin.sym} 570 1120 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} 570 1150 0 1 {name=l1003 lab=vdd}
C {nfet.sym} 550 1300 0 0 {name=Nsecond_p_n11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 570 1270 0 1 {name=l1004 lab=outp}
C {lab_pin.sym} 530 1300 0 0 {name=l1005 lab=stage_p}
C {lab_pin.sym} 570 1330 0 1 {name=l1006 lab=vss}
C {lab_pin.sym} 570 1300 0 1 {name=l1007 lab=vss}
C {pfet.sym} 710 1150 2 1 {name=Nsecond_p_p12 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 730 1180 0 1 {name=l1008 lab=outp}
C {lab_pin.sym} 690 1150 0 0 {name=l1009 lab=stage_p}
C {lab_pin.sym} 730 1120 0 1 {name=l1010 lab=vdd}
C {lab_pin.sym} 730 1150 0 1 {name=l1011 lab=vdd}
C {nfet.sym} 710 1300 0 0 {name=Nsecond_p_n12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 730 1270 0 1 {name=l1012 lab=outp}
C {lab_pin.sym} 690 1300 0 0 {name=l1013 lab=stage_p}
C {lab_pin.sym} 730 1330 0 1 {name=l1014 lab=vss}
C {lab_pin.sym} 730 1300 0 1 {name=l1015 lab=vss}
C {pfet.sym} 1150 1150 2 1 {name=Nsecond_n_p1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1170 1180 0 1 {name=l1016 lab=outn}
C {lab_pin.sym} 1130 1150 0 0 {name=l1017 lab=stage_n}
C {lab_pin.sym} 1170 1120 0 1 {name=l1018 lab=vdd}
C {lab_pin.sym} 1170 1150 0 1 {name=l1019 lab=vdd}
C {nfet.sym} 1150 1300 0 0 {name=Nsecond_n_n1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1170 1270 0 1 {name=l1020 lab=outn}
C {lab_pin.sym} 1130 1300 0 0 {name=l1021 lab=stage_n}
C {lab_pin.sym} 1170 1330 0 1 {name=l1022 lab=vss}
C {lab_pin.sym} 1170 1300 0 1 {name=l1023 lab=vss}
C {pfet.sym} 1310 1150 2 1 {name=Nsecond_n_p2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1330 1180 0 1 {name=l1024 lab=outn}
C {lab_pin.sym} 1290 1150 0 0 {name=l1025 lab=stage_n}
C {lab_pin.sym} 1330 1120 0 1 {name=l1026 lab=vdd}
C {lab_pin.sym} 1330 1150 0 1 {name=l1027 lab=vdd}
C {nfet.sym} 1310 1300 0 0 {name=Nsecond_n_n2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1330 1270 0 1 {name=l1028 lab=outn}
C {lab_pin.sym} 1290 1300 0 0 {name=l1029 lab=stage_n}
C {lab_pin.sym} 1330 1330 0 1 {name=l1030 lab=vss}
C {lab_pin.sym} 1330 1300 0 1 {name=l1031 lab=vss}
C {pfet.sym} 1470 1150 2 1 {name=Nsecond_n_p3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1490 1180 0 1 {name=l1032 lab=outn}
C {lab_pin.sym} 1450 1150 0 0 {name=l1033 lab=stage_n}
C {lab_pin.sym} 1490 1120 0 1 {name=l1034 lab=vdd}
C {lab_pin.sym} 1490 1150 0 1 {name=l1035 lab=vdd}
C {nfet.sym} 1470 1300 0 0 {name=Nsecond_n_n3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1490 1270 0 1 {name=l1036 lab=outn}
C {lab_pin.sym} 1450 1300 0 0 {name=l1037 lab=stage_n}
C {lab_pin.sym} 1490 1330 0 1 {name=l1038 lab=vss}
C {lab_pin.sym} 1490 1300 0 1 {name=l1039 lab=vss}
C {pfet.sym} 1630 1150 2 1 {name=Nsecond_n_p4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1650 1180 0 1 {name=l1040 lab=outn}
C {lab_pin.sym} 1610 1150 0 0 {name=l1041 lab=stage_n}
C {lab_pin.sym} 1650 1120 0 1 {name=l1042 lab=vdd}
C {lab_pin.sym} 1650 1150 0 1 {name=l1043 lab=vdd}
C {nfet.sym} 1630 1300 0 0 {name=Nsecond_n_n4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1650 1270 0 1 {name=l1044 lab=outn}
C {lab_pin.sym} 1610 1300 0 0 {name=l1045 lab=stage_n}
C {lab_pin.sym} 1650 1330 0 1 {name=l1046 lab=vss}
C {lab_pin.sym} 1650 1300 0 1 {name=l1047 lab=vss}
C {pfet.sym} 1790 1150 2 1 {name=Nsecond_n_p5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1810 1180 0 1 {name=l1048 lab=outn}
C {lab_pin.sym} 1770 1150 0 0 {name=l1049 lab=stage_n}
C {lab_pin.sym} 1810 1120 0 1 {name=l1050 lab=vdd}
C {lab_pin.sym} 1810 1150 0 1 {name=l1051 lab=vdd}
C {nfet.sym} 1790 1300 0 0 {name=Nsecond_n_n5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1810 1270 0 1 {name=l1052 lab=outn}
C {lab_pin.sym} 1770 1300 0 0 {name=l1053 lab=stage_n}
C {lab_pin.sym} 1810 1330 0 1 {name=l1054 lab=vss}
C {lab_pin.sym} 1810 1300 0 1 {name=l1055 lab=vss}
C {pfet.sym} 1950 1150 2 1 {name=Nsecond_n_p6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1970 1180 0 1 {name=l1056 lab=outn}
C {lab_pin.sym} 1930 1150 0 0 {name=l1057 lab=stage_n}
C {lab_pin.sym} 1970 1120 0 1 {name=l1058 lab=vdd}
C {lab_pin.sym} 1970 1150 0 1 {name=l1059 lab=vdd}
C {nfet.sym} 1950 1300 0 0 {name=Nsecond_n_n6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1970 1270 0 1 {name=l1060 lab=outn}
C {lab_pin.sym} 1930 1300 0 0 {name=l1061 lab=stage_n}
C {lab_pin.sym} 1970 1330 0 1 {name=l1062 lab=vss}
C {lab_pin.sym} 1970 1300 0 1 {name=l1063 lab=vss}
C {pfet.sym} 2110 1150 2 1 {name=Nsecond_n_p7 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2130 1180 0 1 {name=l1064 lab=outn}
C {lab_pin.sym} 2090 1150 0 0 {name=l1065 lab=stage_n}
C {lab_pin.sym} 2130 1120 0 1 {name=l1066 lab=vdd}
C {lab_pin.sym} 2130 1150 0 1 {name=l1067 lab=vdd}
C {nfet.sym} 2110 1300 0 0 {name=Nsecond_n_n7 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2130 1270 0 1 {name=l1068 lab=outn}
C {lab_pin.sym} 2090 1300 0 0 {name=l1069 lab=stage_n}
C {lab_pin.sym} 2130 1330 0 1 {name=l1070 lab=vss}
C {lab_pin.sym} 2130 1300 0 1 {name=l1071 lab=vss}
C {pfet.sym} 2270 1150 2 1 {name=Nsecond_n_p8 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2290 1180 0 1 {name=l1072 lab=outn}
C {lab_pin.sym} 2250 1150 0 0 {name=l1073 lab=stage_n}
C {lab_pin.sym} 2290 1120 0 1 {name=l1074 lab=vdd}
C {lab_pin.sym} 2290 1150 0 1 {name=l1075 lab=vdd}
C {nfet.sym} 2270 1300 0 0 {name=Nsecond_n_n8 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2290 1270 0 1 {name=l1076 lab=outn}
C {lab_pin.sym} 2250 1300 0 0 {name=l1077 lab=stage_n}
C {lab_pin.sym} 2290 1330 0 1 {name=l1078 lab=vss}
C {lab_pin.sym} 2290 1300 0 1 {name=l1079 lab=vss}
C {pfet.sym} 2430 1150 2 1 {name=Nsecond_n_p9 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2450 1180 0 1 {name=l1080 lab=outn}
C {lab_pin.sym} 2410 1150 0 0 {name=l1081 lab=stage_n}
C {lab_pin.sym} 2450 1120 0 1 {name=l1082 lab=vdd}
C {lab_pin.sym} 2450 1150 0 1 {name=l1083 lab=vdd}
C {nfet.sym} 2430 1300 0 0 {name=Nsecond_n_n9 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2450 1270 0 1 {name=l1084 lab=outn}
C {lab_pin.sym} 2410 1300 0 0 {name=l1085 lab=stage_n}
C {lab_pin.sym} 2450 1330 0 1 {name=l1086 lab=vss}
C {lab_pin.sym} 2450 1300 0 1 {name=l1087 lab=vss}
C {pfet.sym} 2590 1150 2 1 {name=Nsecond_n_p10 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2610 1180 0 1 {name=l1088 lab=outn}
C {lab_pin.sym} 2570 1150 0 0 {name=l1089 lab=stage_n}
C {lab_pin.sym} 2610 1120 0 1 {name=l1090 lab=vdd}
C {lab_pin.sym} 2610 1150 0 1 {name=l1091 lab=vdd}
C {nfet.sym} 2590 1300 0 0 {name=Nsecond_n_n10 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2610 1270 0 1 {name=l1092 lab=outn}
C {lab_pin.sym} 2570 1300 0 0 {name=l1093 lab=stage_n}
C {lab_pin.sym} 2610 1330 0 1 {name=l1094 lab=vss}
C {lab_pin.sym} 2610 1300 0 1 {name=l1095 lab=vss}
C {pfet.sym} 2750 1150 2 1 {name=Nsecond_n_p11 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2770 1180 0 1 {name=l1096 lab=outn}
C {lab_pin.sym} 2730 1150 0 0 {name=l1097 lab=stage_n}
C {lab_pin.sym} 2770 1120 0 1 {name=l1098 lab=vdd}
C {lab_pin.sym} 2770 1150 0 1 {name=l1099 lab=vdd}
C {nfet.sym} 2750 1300 0 0 {name=Nsecond_n_n11 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2770 1270 0 1 {name=l1100 lab=outn}
C {lab_pin.sym} 2730 1300 0 0 {name=l1101 lab=stage_n}
C {lab_pin.sym} 2770 1330 0 1 {name=l1102 lab=vss}
C {lab_pin.sym} 2770 1300 0 1 {name=l1103 lab=vss}
C {pfet.sym} 2910 1150 2 1 {name=Nsecond_n_p12 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2930 1180 0 1 {name=l1104 lab=outn}
C {lab_pin.sym} 2890 1150 0 0 {name=l1105 lab=stage_n}
C {lab_pin.sym} 2930 1120 0 1 {name=l1106 lab=vdd}
C {lab_pin.sym} 2930 1150 0 1 {name=l1107 lab=vdd}
C {nfet.sym} 2910 1300 0 0 {name=Nsecond_n_n12 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2930 1270 0 1 {name=l1108 lab=outn}
C {lab_pin.sym} 2890 1300 0 0 {name=l1109 lab=stage_n}
C {lab_pin.sym} 2930 1330 0 1 {name=l1110 lab=vss}
C {lab_pin.sym} 2930 1300 0 1 {name=l1111 lab=vss}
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
