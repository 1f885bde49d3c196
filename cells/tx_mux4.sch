v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=d0}
C {ipin.sym} -900 40 0 0 {name=p2 lab=d1}
C {ipin.sym} -900 80 0 0 {name=p3 lab=d2}
C {ipin.sym} -900 120 0 0 {name=p4 lab=d3}
C {ipin.sym} -900 160 0 0 {name=p5 lab=d0b}
C {ipin.sym} -900 200 0 0 {name=p6 lab=d1b}
C {ipin.sym} -900 240 0 0 {name=p7 lab=d2b}
C {ipin.sym} -900 280 0 0 {name=p8 lab=d3b}
C {ipin.sym} -900 320 0 0 {name=p9 lab=ph0}
C {ipin.sym} -900 360 0 0 {name=p10 lab=ph1}
C {ipin.sym} -900 400 0 0 {name=p11 lab=ph2}
C {ipin.sym} -900 440 0 0 {name=p12 lab=ph3}
C {opin.sym} -900 500 0 0 {name=p13 lab=out}
C {opin.sym} -900 540 0 0 {name=p14 lab=outb}
C {iopin.sym} -900 600 0 0 {name=p15 lab=vdd}
C {iopin.sym} -900 640 0 0 {name=p16 lab=vss}
T {window 0} 0 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ph1}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 95 -6 0 0 0.15 0.15 {}
N 20 30 20 50 {}
C {symbols/wire.sym} 20 50 0 0 {name=CW1}
C {symbols/pfet.sym} 0 80 0 0 {name=N2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=open0}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=ph2}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 95 74 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 240 0 0 {name=N3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 210 0 1 {name=l7 lab=open0}
C {lab_pin.sym} -20 240 0 0 {name=l8 lab=ph2}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l10 lab=vss}
T {2 fins: shuts the window within a few ps} 95 234 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 340 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=open0}
C {lab_pin.sym} -20 340 0 0 {name=l12 lab=ph1}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l14 lab=vss}
T {2 fins: shuts the window within a few ps} 95 334 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 0 0 0 {name=N5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 30 0 1 {name=l15 lab=open0_b}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=ph0}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 615 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 100 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 130 0 1 {name=l19 lab=open0_b}
C {lab_pin.sym} 500 100 0 0 {name=l20 lab=ph3}
C {lab_pin.sym} 540 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 540 100 0 1 {name=l22 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 615 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 220 0 0 {name=N7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 540 190 0 1 {name=l23 lab=open0_b}
C {lab_pin.sym} 500 220 0 0 {name=l24 lab=ph0}
C {lab_pin.sym} 540 220 0 1 {name=l25 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 615 214 0 0 0.15 0.15 {}
N 540 250 540 270 {}
C {symbols/wire.sym} 540 270 0 0 {name=CW2}
C {symbols/nfet.sym} 520 300 0 0 {name=N8 model=nmos_lvt nfin=3}
C {lab_pin.sym} 500 300 0 0 {name=l26 lab=ph3}
C {lab_pin.sym} 540 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l28 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 615 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N9 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=in0_b}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=d0}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 95 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 680 0 0 {name=N10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 650 0 1 {name=l33 lab=in0_b}
C {lab_pin.sym} -20 680 0 0 {name=l34 lab=d0}
C {lab_pin.sym} 20 710 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l36 lab=vss}
T {2 fins: matches the pull-up at the tap node} 95 674 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 600 0 0 {name=N11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 570 0 1 {name=l37 lab=in0_b}
C {lab_pin.sym} 500 600 0 0 {name=l38 lab=open0}
C {lab_pin.sym} 540 630 0 1 {name=l39 lab=tap_b}
C {lab_pin.sym} 540 600 0 1 {name=l40 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 615 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 700 0 0 {name=N12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 730 0 1 {name=l41 lab=tap_b}
C {lab_pin.sym} 500 700 0 0 {name=l42 lab=open0_b}
C {lab_pin.sym} 540 670 0 1 {name=l43 lab=in0_b}
C {lab_pin.sym} 540 700 0 1 {name=l44 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 615 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 1100 0 0 {name=N13 model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 1130 0 1 {name=l45 lab=in0}
C {lab_pin.sym} -20 1100 0 0 {name=l46 lab=d0b}
C {lab_pin.sym} 20 1070 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l48 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 95 1094 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 1180 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 1150 0 1 {name=l49 lab=in0}
C {lab_pin.sym} -20 1180 0 0 {name=l50 lab=d0b}
C {lab_pin.sym} 20 1210 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l52 lab=vss}
T {2 fins: matches the pull-up at the tap node} 95 1174 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 1100 0 0 {name=N15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 1070 0 1 {name=l53 lab=in0}
C {lab_pin.sym} 500 1100 0 0 {name=l54 lab=open0}
C {lab_pin.sym} 540 1130 0 1 {name=l55 lab=tap}
C {lab_pin.sym} 540 1100 0 1 {name=l56 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 615 1094 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 1200 0 0 {name=N16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 1230 0 1 {name=l57 lab=tap}
C {lab_pin.sym} 500 1200 0 0 {name=l58 lab=open0_b}
C {lab_pin.sym} 540 1170 0 1 {name=l59 lab=in0}
C {lab_pin.sym} 540 1200 0 1 {name=l60 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 615 1194 0 0 0.15 0.15 {}
T {window 1} 1040 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1040 0 0 0 {name=N17 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 0 0 0 {name=l61 lab=ph2}
C {lab_pin.sym} 1060 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l63 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 1135 -6 0 0 0.15 0.15 {}
N 1060 30 1060 50 {}
C {symbols/wire.sym} 1060 50 0 0 {name=CW3}
C {symbols/pfet.sym} 1040 80 0 0 {name=N18 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1060 110 0 1 {name=l64 lab=open1}
C {lab_pin.sym} 1020 80 0 0 {name=l65 lab=ph3}
C {lab_pin.sym} 1060 80 0 1 {name=l66 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 1135 74 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 240 0 0 {name=N19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 210 0 1 {name=l67 lab=open1}
C {lab_pin.sym} 1020 240 0 0 {name=l68 lab=ph3}
C {lab_pin.sym} 1060 270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l70 lab=vss}
T {2 fins: shuts the window within a few ps} 1135 234 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 340 0 0 {name=N20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 310 0 1 {name=l71 lab=open1}
C {lab_pin.sym} 1020 340 0 0 {name=l72 lab=ph2}
C {lab_pin.sym} 1060 370 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=l74 lab=vss}
T {2 fins: shuts the window within a few ps} 1135 334 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1560 0 0 0 {name=N21 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 30 0 1 {name=l75 lab=open1_b}
C {lab_pin.sym} 1540 0 0 0 {name=l76 lab=ph1}
C {lab_pin.sym} 1580 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l78 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 1655 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1560 100 0 0 {name=N22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 130 0 1 {name=l79 lab=open1_b}
C {lab_pin.sym} 1540 100 0 0 {name=l80 lab=ph0}
C {lab_pin.sym} 1580 70 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 100 0 1 {name=l82 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 1655 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1560 220 0 0 {name=N23 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1580 190 0 1 {name=l83 lab=open1_b}
C {lab_pin.sym} 1540 220 0 0 {name=l84 lab=ph1}
C {lab_pin.sym} 1580 220 0 1 {name=l85 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 1655 214 0 0 0.15 0.15 {}
N 1580 250 1580 270 {}
C {symbols/wire.sym} 1580 270 0 0 {name=CW4}
C {symbols/nfet.sym} 1560 300 0 0 {name=N24 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1540 300 0 0 {name=l86 lab=ph0}
C {lab_pin.sym} 1580 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l88 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 1655 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 600 0 0 {name=N25 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 630 0 1 {name=l89 lab=in1_b}
C {lab_pin.sym} 1020 600 0 0 {name=l90 lab=d1}
C {lab_pin.sym} 1060 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l92 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 1135 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 680 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 650 0 1 {name=l93 lab=in1_b}
C {lab_pin.sym} 1020 680 0 0 {name=l94 lab=d1}
C {lab_pin.sym} 1060 710 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1060 680 0 1 {name=l96 lab=vss}
T {2 fins: matches the pull-up at the tap node} 1135 674 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1560 600 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1580 570 0 1 {name=l97 lab=in1_b}
C {lab_pin.sym} 1540 600 0 0 {name=l98 lab=open1}
C {lab_pin.sym} 1580 630 0 1 {name=l99 lab=tap_b}
C {lab_pin.sym} 1580 600 0 1 {name=l100 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 1655 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1560 700 0 0 {name=N28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 730 0 1 {name=l101 lab=tap_b}
C {lab_pin.sym} 1540 700 0 0 {name=l102 lab=open1_b}
C {lab_pin.sym} 1580 670 0 1 {name=l103 lab=in1_b}
C {lab_pin.sym} 1580 700 0 1 {name=l104 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 1655 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 1100 0 0 {name=N29 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1060 1130 0 1 {name=l105 lab=in1}
C {lab_pin.sym} 1020 1100 0 0 {name=l106 lab=d1b}
C {lab_pin.sym} 1060 1070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l108 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 1135 1094 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 1180 0 0 {name=N30 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 1150 0 1 {name=l109 lab=in1}
C {lab_pin.sym} 1020 1180 0 0 {name=l110 lab=d1b}
C {lab_pin.sym} 1060 1210 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1060 1180 0 1 {name=l112 lab=vss}
T {2 fins: matches the pull-up at the tap node} 1135 1174 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1560 1100 0 0 {name=N31 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1580 1070 0 1 {name=l113 lab=in1}
C {lab_pin.sym} 1540 1100 0 0 {name=l114 lab=open1}
C {lab_pin.sym} 1580 1130 0 1 {name=l115 lab=tap}
C {lab_pin.sym} 1580 1100 0 1 {name=l116 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 1655 1094 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1560 1200 0 0 {name=N32 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 1230 0 1 {name=l117 lab=tap}
C {lab_pin.sym} 1540 1200 0 0 {name=l118 lab=open1_b}
C {lab_pin.sym} 1580 1170 0 1 {name=l119 lab=in1}
C {lab_pin.sym} 1580 1200 0 1 {name=l120 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 1655 1194 0 0 0.15 0.15 {}
T {window 2} 2080 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 2080 0 0 0 {name=N33 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2060 0 0 0 {name=l121 lab=ph3}
C {lab_pin.sym} 2100 -30 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2100 0 0 1 {name=l123 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 2175 -6 0 0 0.15 0.15 {}
N 2100 30 2100 50 {}
C {symbols/wire.sym} 2100 50 0 0 {name=CW5}
C {symbols/pfet.sym} 2080 80 0 0 {name=N34 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2100 110 0 1 {name=l124 lab=open2}
C {lab_pin.sym} 2060 80 0 0 {name=l125 lab=ph0}
C {lab_pin.sym} 2100 80 0 1 {name=l126 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 2175 74 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2080 240 0 0 {name=N35 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2100 210 0 1 {name=l127 lab=open2}
C {lab_pin.sym} 2060 240 0 0 {name=l128 lab=ph0}
C {lab_pin.sym} 2100 270 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2100 240 0 1 {name=l130 lab=vss}
T {2 fins: shuts the window within a few ps} 2175 234 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2080 340 0 0 {name=N36 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2100 310 0 1 {name=l131 lab=open2}
C {lab_pin.sym} 2060 340 0 0 {name=l132 lab=ph3}
C {lab_pin.sym} 2100 370 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2100 340 0 1 {name=l134 lab=vss}
T {2 fins: shuts the window within a few ps} 2175 334 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2600 0 0 0 {name=N37 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2620 30 0 1 {name=l135 lab=open2_b}
C {lab_pin.sym} 2580 0 0 0 {name=l136 lab=ph2}
C {lab_pin.sym} 2620 -30 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l138 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 2695 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2600 100 0 0 {name=N38 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2620 130 0 1 {name=l139 lab=open2_b}
C {lab_pin.sym} 2580 100 0 0 {name=l140 lab=ph1}
C {lab_pin.sym} 2620 70 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2620 100 0 1 {name=l142 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 2695 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2600 220 0 0 {name=N39 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2620 190 0 1 {name=l143 lab=open2_b}
C {lab_pin.sym} 2580 220 0 0 {name=l144 lab=ph2}
C {lab_pin.sym} 2620 220 0 1 {name=l145 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 2695 214 0 0 0.15 0.15 {}
N 2620 250 2620 270 {}
C {symbols/wire.sym} 2620 270 0 0 {name=CW6}
C {symbols/nfet.sym} 2600 300 0 0 {name=N40 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2580 300 0 0 {name=l146 lab=ph1}
C {lab_pin.sym} 2620 330 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=l148 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 2695 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2080 600 0 0 {name=N41 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2100 630 0 1 {name=l149 lab=in2_b}
C {lab_pin.sym} 2060 600 0 0 {name=l150 lab=d2}
C {lab_pin.sym} 2100 570 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2100 600 0 1 {name=l152 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 2175 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2080 680 0 0 {name=N42 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2100 650 0 1 {name=l153 lab=in2_b}
C {lab_pin.sym} 2060 680 0 0 {name=l154 lab=d2}
C {lab_pin.sym} 2100 710 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2100 680 0 1 {name=l156 lab=vss}
T {2 fins: matches the pull-up at the tap node} 2175 674 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2600 600 0 0 {name=N43 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2620 570 0 1 {name=l157 lab=in2_b}
C {lab_pin.sym} 2580 600 0 0 {name=l158 lab=open2}
C {lab_pin.sym} 2620 630 0 1 {name=l159 lab=tap_b}
C {lab_pin.sym} 2620 600 0 1 {name=l160 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 2695 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2600 700 0 0 {name=N44 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2620 730 0 1 {name=l161 lab=tap_b}
C {lab_pin.sym} 2580 700 0 0 {name=l162 lab=open2_b}
C {lab_pin.sym} 2620 670 0 1 {name=l163 lab=in2_b}
C {lab_pin.sym} 2620 700 0 1 {name=l164 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 2695 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2080 1100 0 0 {name=N45 model=pmos_lvt nfin=3}
C {lab_pin.sym} 2100 1130 0 1 {name=l165 lab=in2}
C {lab_pin.sym} 2060 1100 0 0 {name=l166 lab=d2b}
C {lab_pin.sym} 2100 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2100 1100 0 1 {name=l168 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 2175 1094 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2080 1180 0 0 {name=N46 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2100 1150 0 1 {name=l169 lab=in2}
C {lab_pin.sym} 2060 1180 0 0 {name=l170 lab=d2b}
C {lab_pin.sym} 2100 1210 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2100 1180 0 1 {name=l172 lab=vss}
T {2 fins: matches the pull-up at the tap node} 2175 1174 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2600 1100 0 0 {name=N47 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2620 1070 0 1 {name=l173 lab=in2}
C {lab_pin.sym} 2580 1100 0 0 {name=l174 lab=open2}
C {lab_pin.sym} 2620 1130 0 1 {name=l175 lab=tap}
C {lab_pin.sym} 2620 1100 0 1 {name=l176 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 2695 1094 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2600 1200 0 0 {name=N48 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2620 1230 0 1 {name=l177 lab=tap}
C {lab_pin.sym} 2580 1200 0 0 {name=l178 lab=open2_b}
C {lab_pin.sym} 2620 1170 0 1 {name=l179 lab=in2}
C {lab_pin.sym} 2620 1200 0 1 {name=l180 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 2695 1194 0 0 0.15 0.15 {}
T {window 3} 3120 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 3120 0 0 0 {name=N49 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3100 0 0 0 {name=l181 lab=ph0}
C {lab_pin.sym} 3140 -30 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 3140 0 0 1 {name=l183 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 3215 -6 0 0 0.15 0.15 {}
N 3140 30 3140 50 {}
C {symbols/wire.sym} 3140 50 0 0 {name=CW7}
C {symbols/pfet.sym} 3120 80 0 0 {name=N50 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3140 110 0 1 {name=l184 lab=open3}
C {lab_pin.sym} 3100 80 0 0 {name=l185 lab=ph1}
C {lab_pin.sym} 3140 80 0 1 {name=l186 lab=vdd}
T {4 fins: the series pair opens the window with the NAND's pair} 3215 74 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3120 240 0 0 {name=N51 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 210 0 1 {name=l187 lab=open3}
C {lab_pin.sym} 3100 240 0 0 {name=l188 lab=ph1}
C {lab_pin.sym} 3140 270 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 3140 240 0 1 {name=l190 lab=vss}
T {2 fins: shuts the window within a few ps} 3215 234 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3120 340 0 0 {name=N52 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 310 0 1 {name=l191 lab=open3}
C {lab_pin.sym} 3100 340 0 0 {name=l192 lab=ph0}
C {lab_pin.sym} 3140 370 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 3140 340 0 1 {name=l194 lab=vss}
T {2 fins: shuts the window within a few ps} 3215 334 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3640 0 0 0 {name=N53 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3660 30 0 1 {name=l195 lab=open3_b}
C {lab_pin.sym} 3620 0 0 0 {name=l196 lab=ph3}
C {lab_pin.sym} 3660 -30 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 3660 0 0 1 {name=l198 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 3735 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3640 100 0 0 {name=N54 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3660 130 0 1 {name=l199 lab=open3_b}
C {lab_pin.sym} 3620 100 0 0 {name=l200 lab=ph2}
C {lab_pin.sym} 3660 70 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 3660 100 0 1 {name=l202 lab=vdd}
T {2 fins: shuts the PMOS pass gate with the NOR} 3735 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3640 220 0 0 {name=N55 model=nmos_lvt nfin=3}
C {lab_pin.sym} 3660 190 0 1 {name=l203 lab=open3_b}
C {lab_pin.sym} 3620 220 0 0 {name=l204 lab=ph3}
C {lab_pin.sym} 3660 220 0 1 {name=l205 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 3735 214 0 0 0.15 0.15 {}
N 3660 250 3660 270 {}
C {symbols/wire.sym} 3660 270 0 0 {name=CW8}
C {symbols/nfet.sym} 3640 300 0 0 {name=N56 model=nmos_lvt nfin=3}
C {lab_pin.sym} 3620 300 0 0 {name=l206 lab=ph2}
C {lab_pin.sym} 3660 330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3660 300 0 1 {name=l208 lab=vss}
T {3 fins: the series pair falls with the NOR's rise} 3735 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3120 600 0 0 {name=N57 model=pmos_lvt nfin=3}
C {lab_pin.sym} 3140 630 0 1 {name=l209 lab=in3_b}
C {lab_pin.sym} 3100 600 0 0 {name=l210 lab=d3}
C {lab_pin.sym} 3140 570 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 3140 600 0 1 {name=l212 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 3215 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3120 680 0 0 {name=N58 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 650 0 1 {name=l213 lab=in3_b}
C {lab_pin.sym} 3100 680 0 0 {name=l214 lab=d3}
C {lab_pin.sym} 3140 710 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3140 680 0 1 {name=l216 lab=vss}
T {2 fins: matches the pull-up at the tap node} 3215 674 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3640 600 0 0 {name=N59 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3660 570 0 1 {name=l217 lab=in3_b}
C {lab_pin.sym} 3620 600 0 0 {name=l218 lab=open3}
C {lab_pin.sym} 3660 630 0 1 {name=l219 lab=tap_b}
C {lab_pin.sym} 3660 600 0 1 {name=l220 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 3735 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3640 700 0 0 {name=N60 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3660 730 0 1 {name=l221 lab=tap_b}
C {lab_pin.sym} 3620 700 0 0 {name=l222 lab=open3_b}
C {lab_pin.sym} 3660 670 0 1 {name=l223 lab=in3_b}
C {lab_pin.sym} 3660 700 0 1 {name=l224 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 3735 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3120 1100 0 0 {name=N61 model=pmos_lvt nfin=3}
C {lab_pin.sym} 3140 1130 0 1 {name=l225 lab=in3}
C {lab_pin.sym} 3100 1100 0 0 {name=l226 lab=d3b}
C {lab_pin.sym} 3140 1070 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3140 1100 0 1 {name=l228 lab=vdd}
T {3 fins: drives the tap node through the pass gate} 3215 1094 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3120 1180 0 0 {name=N62 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3140 1150 0 1 {name=l229 lab=in3}
C {lab_pin.sym} 3100 1180 0 0 {name=l230 lab=d3b}
C {lab_pin.sym} 3140 1210 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 3140 1180 0 1 {name=l232 lab=vss}
T {2 fins: matches the pull-up at the tap node} 3215 1174 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3640 1100 0 0 {name=N63 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3660 1070 0 1 {name=l233 lab=in3}
C {lab_pin.sym} 3620 1100 0 0 {name=l234 lab=open3}
C {lab_pin.sym} 3660 1130 0 1 {name=l235 lab=tap}
C {lab_pin.sym} 3660 1100 0 1 {name=l236 lab=vss}
T {2 fins: tap edge near 10 ps with four gates on the node} 3735 1094 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3640 1200 0 0 {name=N64 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3660 1230 0 1 {name=l237 lab=tap}
C {lab_pin.sym} 3620 1200 0 0 {name=l238 lab=open3_b}
C {lab_pin.sym} 3660 1170 0 1 {name=l239 lab=in3}
C {lab_pin.sym} 3660 1200 0 1 {name=l240 lab=vdd}
T {2 fins: as the NMOS, passes both edges alike} 3735 1194 0 0 0.15 0.15 {}
T {Each bit passes an inverter of its own, so that the clock copy with its inputs tied drives} 0 1500 0 0 0.15 0.15 {}
T {the pass gates through the same resistance as the data path does.} 0 1520 0 0 0.15 0.15 {}
T {output inverters} 4160 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 4160 600 0 0 {name=N65 model=pmos_lvt nfin=5}
C {lab_pin.sym} 4180 630 0 1 {name=l241 lab=out}
C {lab_pin.sym} 4140 600 0 0 {name=l242 lab=tap_b}
C {lab_pin.sym} 4180 570 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 4180 600 0 1 {name=l244 lab=vdd}
T {5 fins: equal to the NMOS, keeps the clock duty error under 0.5 ps} 4255 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4160 680 0 0 {name=N66 model=nmos_lvt nfin=5}
C {lab_pin.sym} 4180 650 0 1 {name=l245 lab=out}
C {lab_pin.sym} 4140 680 0 0 {name=l246 lab=tap_b}
C {lab_pin.sym} 4180 710 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 4180 680 0 1 {name=l248 lab=vss}
T {5 fins: drives the four leg NANDs of one driver side} 4255 674 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4160 1100 0 0 {name=N67 model=pmos_lvt nfin=5}
C {lab_pin.sym} 4180 1130 0 1 {name=l249 lab=outb}
C {lab_pin.sym} 4140 1100 0 0 {name=l250 lab=tap}
C {lab_pin.sym} 4180 1070 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4180 1100 0 1 {name=l252 lab=vdd}
T {5 fins: equal to the NMOS, keeps the clock duty error under 0.5 ps} 4255 1094 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4160 1180 0 0 {name=N68 model=nmos_lvt nfin=5}
C {lab_pin.sym} 4180 1150 0 1 {name=l253 lab=outb}
C {lab_pin.sym} 4140 1180 0 0 {name=l254 lab=tap}
C {lab_pin.sym} 4180 1210 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 4180 1180 0 1 {name=l256 lab=vss}
T {5 fins: drives the four leg NANDs of one driver side} 4255 1174 0 0 0.15 0.15 {}
C {symbols/wire.sym} 20 110 0 0 {name=CW9}
C {symbols/wire.sym} 540 30 0 0 {name=CW10}
C {symbols/wire.sym} 20 630 0 0 {name=CW11}
C {symbols/wire.sym} 540 630 0 0 {name=CW12}
C {symbols/wire.sym} 20 1130 0 0 {name=CW13}
C {symbols/wire.sym} 540 1130 0 0 {name=CW14}
C {symbols/wire.sym} 1060 110 0 0 {name=CW15}
C {symbols/wire.sym} 1580 30 0 0 {name=CW16}
C {symbols/wire.sym} 1060 630 0 0 {name=CW17}
C {symbols/wire.sym} 1060 1130 0 0 {name=CW18}
C {symbols/wire.sym} 2100 110 0 0 {name=CW19}
C {symbols/wire.sym} 2620 30 0 0 {name=CW20}
C {symbols/wire.sym} 2100 630 0 0 {name=CW21}
C {symbols/wire.sym} 2100 1130 0 0 {name=CW22}
C {symbols/wire.sym} 3140 110 0 0 {name=CW23}
C {symbols/wire.sym} 3660 30 0 0 {name=CW24}
C {symbols/wire.sym} 3140 630 0 0 {name=CW25}
C {symbols/wire.sym} 3140 1130 0 0 {name=CW26}
C {symbols/wire.sym} 4180 630 0 0 {name=CW27}
C {symbols/wire.sym} 4180 1130 0 0 {name=CW28}
