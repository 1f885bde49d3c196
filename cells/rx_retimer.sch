v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=q0}
C {ipin.sym} -600 40 0 0 {name=p2 lab=q1}
C {ipin.sym} -600 80 0 0 {name=p3 lab=q2}
C {ipin.sym} -600 120 0 0 {name=p4 lab=q3}
C {ipin.sym} -600 160 0 0 {name=p5 lab=ph0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=ph2}
C {ipin.sym} -600 240 0 0 {name=p7 lab=c2}
C {ipin.sym} -600 280 0 0 {name=p8 lab=c2b}
C {opin.sym} -600 320 0 0 {name=p9 lab=d0}
C {opin.sym} -600 360 0 0 {name=p10 lab=d1}
C {opin.sym} -600 400 0 0 {name=p11 lab=d2}
C {opin.sym} -600 440 0 0 {name=p12 lab=d3}
C {opin.sym} -600 480 0 0 {name=p13 lab=d4}
C {opin.sym} -600 520 0 0 {name=p14 lab=d5}
C {opin.sym} -600 560 0 0 {name=p15 lab=d6}
C {opin.sym} -600 600 0 0 {name=p16 lab=d7}
C {iopin.sym} -600 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -600 680 0 0 {name=p18 lab=vss}
T {Receiver 4:8 retimer} -600 -300 0 0 0.4 0.4 {}
T {c2 and c2b clock the last two ranks directly, with no local buffer,
so that the c2 edge comes early enough for the hold of d0..d7 at ss} -600 900 0 0 0.2 0.2 {}
T {phase clocks} -60 -110 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=Nph0_invp model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ph0_inv}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: two flops' pass gates} 95 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 100 0 0 {name=Nph0_invn model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=ph0_inv}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ph0}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {1 fin: two flops' pass gates} 95 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 0 0 0 {name=Nph0_bufp model=pmos_rvt nfin=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=ph0_inv}
C {lab_pin.sym} 400 30 0 1 {name=l11 lab=ph0_buf}
C {lab_pin.sym} 400 0 0 1 {name=l12 lab=vdd}
T {1 fin: two flops' pass gates} 475 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 100 0 0 {name=Nph0_bufn model=nmos_rvt nfin=1}
C {lab_pin.sym} 400 70 0 1 {name=l13 lab=ph0_buf}
C {lab_pin.sym} 360 100 0 0 {name=l14 lab=ph0_inv}
C {lab_pin.sym} 400 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 100 0 1 {name=l16 lab=vss}
T {1 fin: two flops' pass gates} 475 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 760 0 0 0 {name=Nph2_invp model=pmos_rvt nfin=2}
C {lab_pin.sym} 780 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=ph2}
C {lab_pin.sym} 780 30 0 1 {name=l19 lab=ph2_inv}
C {lab_pin.sym} 780 0 0 1 {name=l20 lab=vdd}
T {2 fins: four flops' pass gates} 855 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 760 100 0 0 {name=Nph2_invn model=nmos_rvt nfin=2}
C {lab_pin.sym} 780 70 0 1 {name=l21 lab=ph2_inv}
C {lab_pin.sym} 740 100 0 0 {name=l22 lab=ph2}
C {lab_pin.sym} 780 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=l24 lab=vss}
T {2 fins: four flops' pass gates} 855 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1140 0 0 0 {name=Nph2_bufp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1160 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=ph2_inv}
C {lab_pin.sym} 1160 30 0 1 {name=l27 lab=ph2_buf}
C {lab_pin.sym} 1160 0 0 1 {name=l28 lab=vdd}
T {2 fins: four flops' pass gates} 1235 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1140 100 0 0 {name=Nph2_bufn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 70 0 1 {name=l29 lab=ph2_buf}
C {lab_pin.sym} 1120 100 0 0 {name=l30 lab=ph2_inv}
C {lab_pin.sym} 1160 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1160 100 0 1 {name=l32 lab=vss}
T {2 fins: four flops' pass gates} 1235 94 0 0 0.15 0.15 {}
T {wire loads} 1560 -110 0 0 0.2 0.2 {}
C {symbols/wire.sym} 1580 -50 0 0 {name=CW1}
C {lab_pin.sym} 1580 -50 0 1 {name=l33 lab=ph0_inv}
C {symbols/wire.sym} 1580 10 0 0 {name=CW2}
C {lab_pin.sym} 1580 10 0 1 {name=l34 lab=ph0_buf}
C {symbols/wire.sym} 1580 70 0 0 {name=CW3}
C {lab_pin.sym} 1580 70 0 1 {name=l35 lab=ph2_inv}
C {symbols/wire.sym} 1580 130 0 0 {name=CW4}
C {lab_pin.sym} 1580 130 0 1 {name=l36 lab=ph2_buf}
T {slicer pairs on their phases} -60 390 0 0 0.3 0.3 {}
C {symbols/rx_flop.sym} 100 500 0 0 {name=Xsample0}
C {lab_pin.sym} 20 460 0 0 {name=l37 lab=q0}
C {lab_pin.sym} 20 500 0 0 {name=l38 lab=ph0_buf}
C {lab_pin.sym} 20 540 0 0 {name=l39 lab=ph0_inv}
C {lab_pin.sym} 180 460 0 1 {name=l40 lab=sample0}
C {lab_pin.sym} 100 410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 100 590 0 1 {name=l42 lab=vss}
C {symbols/rx_flop.sym} 400 500 0 0 {name=Xsample1}
C {lab_pin.sym} 320 460 0 0 {name=l43 lab=q1}
C {lab_pin.sym} 320 500 0 0 {name=l44 lab=ph0_buf}
C {lab_pin.sym} 320 540 0 0 {name=l45 lab=ph0_inv}
C {lab_pin.sym} 480 460 0 1 {name=l46 lab=sample1}
C {lab_pin.sym} 400 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 400 590 0 1 {name=l48 lab=vss}
C {symbols/rx_flop.sym} 700 500 0 0 {name=Xsample2}
C {lab_pin.sym} 620 460 0 0 {name=l49 lab=q2}
C {lab_pin.sym} 620 500 0 0 {name=l50 lab=ph2_buf}
C {lab_pin.sym} 620 540 0 0 {name=l51 lab=ph2_inv}
C {lab_pin.sym} 780 460 0 1 {name=l52 lab=sample2}
C {lab_pin.sym} 700 410 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 700 590 0 1 {name=l54 lab=vss}
C {symbols/rx_flop.sym} 1000 500 0 0 {name=Xsample3}
C {lab_pin.sym} 920 460 0 0 {name=l55 lab=q3}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=ph2_buf}
C {lab_pin.sym} 920 540 0 0 {name=l57 lab=ph2_inv}
C {lab_pin.sym} 1080 460 0 1 {name=l58 lab=sample3}
C {lab_pin.sym} 1000 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1000 590 0 1 {name=l60 lab=vss}
T {slicers 0 and 1 again on ph2} -60 790 0 0 0.3 0.3 {}
C {symbols/rx_flop.sym} 100 900 0 0 {name=Xalign0}
C {lab_pin.sym} 20 860 0 0 {name=l61 lab=sample0}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=ph2_buf}
C {lab_pin.sym} 20 940 0 0 {name=l63 lab=ph2_inv}
C {lab_pin.sym} 180 860 0 1 {name=l64 lab=align0}
C {lab_pin.sym} 100 810 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 100 990 0 1 {name=l66 lab=vss}
C {symbols/rx_flop.sym} 400 900 0 0 {name=Xalign1}
C {lab_pin.sym} 320 860 0 0 {name=l67 lab=sample1}
C {lab_pin.sym} 320 900 0 0 {name=l68 lab=ph2_buf}
C {lab_pin.sym} 320 940 0 0 {name=l69 lab=ph2_inv}
C {lab_pin.sym} 480 860 0 1 {name=l70 lab=align1}
C {lab_pin.sym} 400 810 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 400 990 0 1 {name=l72 lab=vss}
T {earlier group held on c2b} -60 1190 0 0 0.3 0.3 {}
C {symbols/rx_flop.sym} 100 1300 0 0 {name=Xhold0}
C {lab_pin.sym} 20 1260 0 0 {name=l73 lab=align0}
C {lab_pin.sym} 20 1300 0 0 {name=l74 lab=c2b}
C {lab_pin.sym} 20 1340 0 0 {name=l75 lab=c2}
C {lab_pin.sym} 180 1260 0 1 {name=l76 lab=hold0}
C {lab_pin.sym} 100 1210 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 100 1390 0 1 {name=l78 lab=vss}
C {symbols/rx_flop.sym} 400 1300 0 0 {name=Xhold1}
C {lab_pin.sym} 320 1260 0 0 {name=l79 lab=align1}
C {lab_pin.sym} 320 1300 0 0 {name=l80 lab=c2b}
C {lab_pin.sym} 320 1340 0 0 {name=l81 lab=c2}
C {lab_pin.sym} 480 1260 0 1 {name=l82 lab=hold1}
C {lab_pin.sym} 400 1210 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 400 1390 0 1 {name=l84 lab=vss}
C {symbols/rx_flop.sym} 700 1300 0 0 {name=Xhold2}
C {lab_pin.sym} 620 1260 0 0 {name=l85 lab=sample2}
C {lab_pin.sym} 620 1300 0 0 {name=l86 lab=c2b}
C {lab_pin.sym} 620 1340 0 0 {name=l87 lab=c2}
C {lab_pin.sym} 780 1260 0 1 {name=l88 lab=hold2}
C {lab_pin.sym} 700 1210 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 700 1390 0 1 {name=l90 lab=vss}
C {symbols/rx_flop.sym} 1000 1300 0 0 {name=Xhold3}
C {lab_pin.sym} 920 1260 0 0 {name=l91 lab=sample3}
C {lab_pin.sym} 920 1300 0 0 {name=l92 lab=c2b}
C {lab_pin.sym} 920 1340 0 0 {name=l93 lab=c2}
C {lab_pin.sym} 1080 1260 0 1 {name=l94 lab=hold3}
C {lab_pin.sym} 1000 1210 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1000 1390 0 1 {name=l96 lab=vss}
T {words on c2} -60 1590 0 0 0.3 0.3 {}
C {symbols/rx_flop.sym} 100 1700 0 0 {name=Xword0}
C {lab_pin.sym} 20 1660 0 0 {name=l97 lab=hold0}
C {lab_pin.sym} 20 1700 0 0 {name=l98 lab=c2}
C {lab_pin.sym} 20 1740 0 0 {name=l99 lab=c2b}
C {lab_pin.sym} 180 1660 0 1 {name=l100 lab=d0}
C {lab_pin.sym} 100 1610 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 100 1790 0 1 {name=l102 lab=vss}
C {symbols/rx_flop.sym} 400 1700 0 0 {name=Xword1}
C {lab_pin.sym} 320 1660 0 0 {name=l103 lab=hold1}
C {lab_pin.sym} 320 1700 0 0 {name=l104 lab=c2}
C {lab_pin.sym} 320 1740 0 0 {name=l105 lab=c2b}
C {lab_pin.sym} 480 1660 0 1 {name=l106 lab=d1}
C {lab_pin.sym} 400 1610 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 400 1790 0 1 {name=l108 lab=vss}
C {symbols/rx_flop.sym} 700 1700 0 0 {name=Xword2}
C {lab_pin.sym} 620 1660 0 0 {name=l109 lab=hold2}
C {lab_pin.sym} 620 1700 0 0 {name=l110 lab=c2}
C {lab_pin.sym} 620 1740 0 0 {name=l111 lab=c2b}
C {lab_pin.sym} 780 1660 0 1 {name=l112 lab=d2}
C {lab_pin.sym} 700 1610 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 700 1790 0 1 {name=l114 lab=vss}
C {symbols/rx_flop.sym} 1000 1700 0 0 {name=Xword3}
C {lab_pin.sym} 920 1660 0 0 {name=l115 lab=hold3}
C {lab_pin.sym} 920 1700 0 0 {name=l116 lab=c2}
C {lab_pin.sym} 920 1740 0 0 {name=l117 lab=c2b}
C {lab_pin.sym} 1080 1660 0 1 {name=l118 lab=d3}
C {lab_pin.sym} 1000 1610 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1000 1790 0 1 {name=l120 lab=vss}
C {symbols/rx_flop.sym} 1300 1700 0 0 {name=Xword4}
C {lab_pin.sym} 1220 1660 0 0 {name=l121 lab=align0}
C {lab_pin.sym} 1220 1700 0 0 {name=l122 lab=c2}
C {lab_pin.sym} 1220 1740 0 0 {name=l123 lab=c2b}
C {lab_pin.sym} 1380 1660 0 1 {name=l124 lab=d4}
C {lab_pin.sym} 1300 1610 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1300 1790 0 1 {name=l126 lab=vss}
C {symbols/rx_flop.sym} 1600 1700 0 0 {name=Xword5}
C {lab_pin.sym} 1520 1660 0 0 {name=l127 lab=align1}
C {lab_pin.sym} 1520 1700 0 0 {name=l128 lab=c2}
C {lab_pin.sym} 1520 1740 0 0 {name=l129 lab=c2b}
C {lab_pin.sym} 1680 1660 0 1 {name=l130 lab=d5}
C {lab_pin.sym} 1600 1610 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1600 1790 0 1 {name=l132 lab=vss}
C {symbols/rx_flop.sym} 1900 1700 0 0 {name=Xword6}
C {lab_pin.sym} 1820 1660 0 0 {name=l133 lab=sample2}
C {lab_pin.sym} 1820 1700 0 0 {name=l134 lab=c2}
C {lab_pin.sym} 1820 1740 0 0 {name=l135 lab=c2b}
C {lab_pin.sym} 1980 1660 0 1 {name=l136 lab=d6}
C {lab_pin.sym} 1900 1610 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1900 1790 0 1 {name=l138 lab=vss}
C {symbols/rx_flop.sym} 2200 1700 0 0 {name=Xword7}
C {lab_pin.sym} 2120 1660 0 0 {name=l139 lab=sample3}
C {lab_pin.sym} 2120 1700 0 0 {name=l140 lab=c2}
C {lab_pin.sym} 2120 1740 0 0 {name=l141 lab=c2b}
C {lab_pin.sym} 2280 1660 0 1 {name=l142 lab=d7}
C {lab_pin.sym} 2200 1610 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2200 1790 0 1 {name=l144 lab=vss}
