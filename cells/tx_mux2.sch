v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=first}
C {ipin.sym} -900 40 0 0 {name=p2 lab=second}
C {ipin.sym} -900 80 0 0 {name=p3 lab=c2}
C {ipin.sym} -900 120 0 0 {name=p4 lab=c2b}
C {ipin.sym} -900 160 0 0 {name=p5 lab=select}
C {ipin.sym} -900 200 0 0 {name=p6 lab=select_b}
C {opin.sym} -900 240 0 0 {name=p7 lab=out}
C {iopin.sym} -900 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 320 0 0 {name=p9 lab=vss}
T {first bit, open while c2 is high} 0 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=first}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=c2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=first_store}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 fin: minimum, light load on the clock} 95 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 100 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=first_store}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=c2b}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=first}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=first_b}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=first_store}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {2 fins: balances the 1-fin NMOS} 615 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 80 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 50 0 1 {name=l13 lab=first_b}
C {lab_pin.sym} 500 80 0 0 {name=l14 lab=first_store}
C {lab_pin.sym} 540 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 80 0 1 {name=l16 lab=vss}
T {1 fin: minimum} 615 74 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 -60 0 0 {name=N5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 -60 0 0 {name=l17 lab=first_b}
C {lab_pin.sym} 1060 -90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 -60 0 1 {name=l19 lab=vdd}
T {1 fin: weak keeper, the gate overrides it} 1135 -66 0 0 0.15 0.15 {}
N 1060 -30 1060 -10 {}
C {symbols/wire.sym} 1060 -10 0 0 {name=CW1}
C {symbols/pfet.sym} 1040 20 0 0 {name=N6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 50 0 1 {name=l20 lab=first_store}
C {lab_pin.sym} 1020 20 0 0 {name=l21 lab=c2}
C {lab_pin.sym} 1060 20 0 1 {name=l22 lab=vdd}
T {1 fin: weak keeper} 1135 14 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 160 0 0 {name=N7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 130 0 1 {name=l23 lab=first_store}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=c2b}
C {lab_pin.sym} 1060 160 0 1 {name=l25 lab=vss}
T {1 fin: weak keeper} 1135 154 0 0 0.15 0.15 {}
N 1060 190 1060 210 {}
C {symbols/wire.sym} 1060 210 0 0 {name=CW2}
C {symbols/nfet.sym} 1040 240 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 240 0 0 {name=l26 lab=first_b}
C {lab_pin.sym} 1060 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l28 lab=vss}
T {1 fin: weak keeper, the gate overrides it} 1135 234 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1560 0 0 0 {name=N9 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1580 30 0 1 {name=l29 lab=first_late}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=first_b}
C {lab_pin.sym} 1580 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=vdd}
T {3 fins: holds the pass gate's input against the output node} 1655 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1560 80 0 0 {name=N10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1580 50 0 1 {name=l33 lab=first_late}
C {lab_pin.sym} 1540 80 0 0 {name=l34 lab=first_b}
C {lab_pin.sym} 1580 110 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1580 80 0 1 {name=l36 lab=vss}
T {2 fins: holds the pass gate's input against the output node} 1655 74 0 0 0.15 0.15 {}
T {second bit, open while c2 is high} 0 480 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 600 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=second}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=c2}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=second_store}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vss}
T {1 fin: minimum, light load on the clock} 95 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 700 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 730 0 1 {name=l41 lab=second_store}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=c2b}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=second}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 600 0 0 {name=N13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 630 0 1 {name=l45 lab=second_early_b}
C {lab_pin.sym} 500 600 0 0 {name=l46 lab=second_store}
C {lab_pin.sym} 540 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l48 lab=vdd}
T {2 fins: balances the 1-fin NMOS} 615 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 680 0 0 {name=N14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 650 0 1 {name=l49 lab=second_early_b}
C {lab_pin.sym} 500 680 0 0 {name=l50 lab=second_store}
C {lab_pin.sym} 540 710 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 680 0 1 {name=l52 lab=vss}
T {1 fin: minimum} 615 674 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 540 0 0 {name=N15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 540 0 0 {name=l53 lab=second_early_b}
C {lab_pin.sym} 1060 510 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1060 540 0 1 {name=l55 lab=vdd}
T {1 fin: weak keeper, the gate overrides it} 1135 534 0 0 0.15 0.15 {}
N 1060 570 1060 590 {}
C {symbols/wire.sym} 1060 590 0 0 {name=CW3}
C {symbols/pfet.sym} 1040 620 0 0 {name=N16 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 650 0 1 {name=l56 lab=second_store}
C {lab_pin.sym} 1020 620 0 0 {name=l57 lab=c2}
C {lab_pin.sym} 1060 620 0 1 {name=l58 lab=vdd}
T {1 fin: weak keeper} 1135 614 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 760 0 0 {name=N17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 730 0 1 {name=l59 lab=second_store}
C {lab_pin.sym} 1020 760 0 0 {name=l60 lab=c2b}
C {lab_pin.sym} 1060 760 0 1 {name=l61 lab=vss}
T {1 fin: weak keeper} 1135 754 0 0 0.15 0.15 {}
N 1060 790 1060 810 {}
C {symbols/wire.sym} 1060 810 0 0 {name=CW4}
C {symbols/nfet.sym} 1040 840 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 840 0 0 {name=l62 lab=second_early_b}
C {lab_pin.sym} 1060 870 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l64 lab=vss}
T {1 fin: weak keeper, the gate overrides it} 1135 834 0 0 0.15 0.15 {}
T {second bit, open while not selected} 0 1080 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 1200 0 0 {name=N19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=second_early_b}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=select_b}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=second_late_b}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
T {1 fin: minimum, light load on the clock} 95 1194 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 1300 0 0 {name=N20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 1330 0 1 {name=l69 lab=second_late_b}
C {lab_pin.sym} -20 1300 0 0 {name=l70 lab=select}
C {lab_pin.sym} 20 1270 0 1 {name=l71 lab=second_early_b}
C {lab_pin.sym} 20 1300 0 1 {name=l72 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 1294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 1200 0 0 {name=N21 model=pmos_lvt nfin=3}
C {lab_pin.sym} 540 1230 0 1 {name=l73 lab=second_late}
C {lab_pin.sym} 500 1200 0 0 {name=l74 lab=second_late_b}
C {lab_pin.sym} 540 1170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l76 lab=vdd}
T {3 fins: holds the pass gate's input against the output node} 615 1194 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 1280 0 0 {name=N22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 1250 0 1 {name=l77 lab=second_late}
C {lab_pin.sym} 500 1280 0 0 {name=l78 lab=second_late_b}
C {lab_pin.sym} 540 1310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l80 lab=vss}
T {2 fins: holds the pass gate's input against the output node} 615 1274 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 1140 0 0 {name=N23 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 1140 0 0 {name=l81 lab=second_late}
C {lab_pin.sym} 1060 1110 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1060 1140 0 1 {name=l83 lab=vdd}
T {1 fin: weak keeper, the gate overrides it} 1135 1134 0 0 0.15 0.15 {}
N 1060 1170 1060 1190 {}
C {symbols/wire.sym} 1060 1190 0 0 {name=CW5}
C {symbols/pfet.sym} 1040 1220 0 0 {name=N24 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 1250 0 1 {name=l84 lab=second_late_b}
C {lab_pin.sym} 1020 1220 0 0 {name=l85 lab=select_b}
C {lab_pin.sym} 1060 1220 0 1 {name=l86 lab=vdd}
T {1 fin: weak keeper} 1135 1214 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 1360 0 0 {name=N25 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 1330 0 1 {name=l87 lab=second_late_b}
C {lab_pin.sym} 1020 1360 0 0 {name=l88 lab=select}
C {lab_pin.sym} 1060 1360 0 1 {name=l89 lab=vss}
T {1 fin: weak keeper} 1135 1354 0 0 0.15 0.15 {}
N 1060 1390 1060 1410 {}
C {symbols/wire.sym} 1060 1410 0 0 {name=CW6}
C {symbols/nfet.sym} 1040 1440 0 0 {name=N26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1440 0 0 {name=l90 lab=second_late}
C {lab_pin.sym} 1060 1470 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l92 lab=vss}
T {1 fin: weak keeper, the gate overrides it} 1135 1434 0 0 0.15 0.15 {}
T {select gates} 2080 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 2080 0 0 0 {name=N27 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2100 -30 0 1 {name=l93 lab=first_late}
C {lab_pin.sym} 2060 0 0 0 {name=l94 lab=select_b}
C {lab_pin.sym} 2100 30 0 1 {name=l95 lab=pick}
C {lab_pin.sym} 2100 0 0 1 {name=l96 lab=vss}
T {2 fins, slvt: keeps the select edge sharp at ss} 2175 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2080 100 0 0 {name=N28 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2100 130 0 1 {name=l97 lab=pick}
C {lab_pin.sym} 2060 100 0 0 {name=l98 lab=select}
C {lab_pin.sym} 2100 70 0 1 {name=l99 lab=first_late}
C {lab_pin.sym} 2100 100 0 1 {name=l100 lab=vdd}
T {2 fins, slvt: keeps the select edge sharp at ss} 2175 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2080 600 0 0 {name=N29 model=nmos_slvt nfin=2}
C {lab_pin.sym} 2100 570 0 1 {name=l101 lab=second_late}
C {lab_pin.sym} 2060 600 0 0 {name=l102 lab=select}
C {lab_pin.sym} 2100 630 0 1 {name=l103 lab=pick}
C {lab_pin.sym} 2100 600 0 1 {name=l104 lab=vss}
T {2 fins, slvt: keeps the select edge sharp at ss} 2175 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2080 700 0 0 {name=N30 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2100 730 0 1 {name=l105 lab=pick}
C {lab_pin.sym} 2060 700 0 0 {name=l106 lab=select_b}
C {lab_pin.sym} 2100 670 0 1 {name=l107 lab=second_late}
C {lab_pin.sym} 2100 700 0 1 {name=l108 lab=vdd}
T {2 fins, slvt: keeps the select edge sharp at ss} 2175 694 0 0 0.15 0.15 {}
T {output delay} 2600 -120 0 0 0.3 0.3 {}
T {The delay puts the output change 20 to 40 ps after the c2 edge at every corner. Retime stage 2} 2600 300 0 0 0.15 0.15 {}
T {samples on that edge and stage 3 one UI after it, so both need the change near the middle.} 2600 320 0 0 0.15 0.15 {}
T {The last latch of the second bit is open while that bit is not selected, so it serves stage 3} 0 1700 0 0 0.15 0.15 {}
T {(select on c2) as a slave and stages 0 to 2 (select on c2b) as a plain retiming latch.} 0 1720 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2600 0 0 0 {name=N31 model=pmos_slvt nfin=2}
C {lab_pin.sym} 2620 30 0 1 {name=l109 lab=delay1}
C {lab_pin.sym} 2580 0 0 0 {name=l110 lab=pick}
C {lab_pin.sym} 2620 -30 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l112 lab=vdd}
T {2 fins, slvt: minimum stage of the output delay} 2695 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2600 80 0 0 {name=N32 model=nmos_slvt nfin=1}
C {lab_pin.sym} 2620 50 0 1 {name=l113 lab=delay1}
C {lab_pin.sym} 2580 80 0 0 {name=l114 lab=pick}
C {lab_pin.sym} 2620 110 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2620 80 0 1 {name=l116 lab=vss}
T {1 fin, slvt: minimum} 2695 74 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3120 0 0 0 {name=N33 model=pmos_slvt nfin=3}
C {lab_pin.sym} 3140 30 0 1 {name=l117 lab=delay2}
C {lab_pin.sym} 3100 0 0 0 {name=l118 lab=delay1}
C {lab_pin.sym} 3140 -30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3140 0 0 1 {name=l120 lab=vdd}
T {3 fins, slvt: evens the rise and fall of the delay} 3215 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3120 80 0 0 {name=N34 model=nmos_slvt nfin=1}
C {lab_pin.sym} 3140 50 0 1 {name=l121 lab=delay2}
C {lab_pin.sym} 3100 80 0 0 {name=l122 lab=delay1}
C {lab_pin.sym} 3140 110 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3140 80 0 1 {name=l124 lab=vss}
T {1 fin, slvt: minimum} 3215 74 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3640 0 0 0 {name=N35 model=pmos_slvt nfin=3}
C {lab_pin.sym} 3660 30 0 1 {name=l125 lab=delay3}
C {lab_pin.sym} 3620 0 0 0 {name=l126 lab=delay2}
C {lab_pin.sym} 3660 -30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3660 0 0 1 {name=l128 lab=vdd}
T {3 fins, slvt: drives the last stage's gate load} 3735 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3640 80 0 0 {name=N36 model=nmos_slvt nfin=2}
C {lab_pin.sym} 3660 50 0 1 {name=l129 lab=delay3}
C {lab_pin.sym} 3620 80 0 0 {name=l130 lab=delay2}
C {lab_pin.sym} 3660 110 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3660 80 0 1 {name=l132 lab=vss}
T {2 fins, slvt: drives the last stage's gate load} 3735 74 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4160 0 0 0 {name=N37 model=pmos_slvt nfin=20}
C {lab_pin.sym} 4180 30 0 1 {name=l133 lab=out}
C {lab_pin.sym} 4140 0 0 0 {name=l134 lab=delay3}
C {lab_pin.sym} 4180 -30 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 4180 0 0 1 {name=l136 lab=vdd}
T {20 fins, slvt: gate load sets the output delay} 4255 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4160 80 0 0 {name=N38 model=nmos_slvt nfin=14}
C {lab_pin.sym} 4180 50 0 1 {name=l137 lab=out}
C {lab_pin.sym} 4140 80 0 0 {name=l138 lab=delay3}
C {lab_pin.sym} 4180 110 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 4180 80 0 1 {name=l140 lab=vss}
T {14 fins, slvt: gate load sets the output delay} 4255 74 0 0 0.15 0.15 {}
C {symbols/wire.sym} 20 30 0 0 {name=CW7}
C {symbols/wire.sym} 540 30 0 0 {name=CW8}
C {symbols/wire.sym} 1580 30 0 0 {name=CW9}
C {symbols/wire.sym} 20 630 0 0 {name=CW10}
C {symbols/wire.sym} 540 630 0 0 {name=CW11}
C {symbols/wire.sym} 20 1230 0 0 {name=CW12}
C {symbols/wire.sym} 540 1230 0 0 {name=CW13}
C {symbols/wire.sym} 2100 30 0 0 {name=CW14}
C {symbols/wire.sym} 2620 30 0 0 {name=CW15}
C {symbols/wire.sym} 3140 30 0 0 {name=CW16}
C {symbols/wire.sym} 3660 30 0 0 {name=CW17}
C {symbols/wire.sym} 4180 30 0 0 {name=CW18}
