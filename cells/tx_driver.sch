v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=data}
C {ipin.sym} -900 40 0 0 {name=p2 lab=data_b}
C {ipin.sym} -900 80 0 0 {name=p3 lab=s0}
C {ipin.sym} -900 120 0 0 {name=p4 lab=s1}
C {ipin.sym} -900 160 0 0 {name=p5 lab=s2}
C {ipin.sym} -900 200 0 0 {name=p6 lab=s3}
C {iopin.sym} -900 260 0 0 {name=p7 lab=pad}
C {iopin.sym} -900 300 0 0 {name=p8 lab=vdd}
C {iopin.sym} -900 340 0 0 {name=p9 lab=vss}
T {leg 0, weight 1} 0 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=up_nand0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=data}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: one fin for each unit of leg weight} 95 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 100 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=up_nand0}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=s0}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {1 fin: one fin for each unit of leg weight} 95 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 220 0 0 {name=N3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=up_nand0}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=data}
C {lab_pin.sym} 20 220 0 1 {name=l11 lab=vss}
T {1 fin: one fin for each unit of leg weight} 95 214 0 0 0.15 0.15 {}
N 20 250 20 270 {}
C {symbols/wire.sym} 20 270 0 0 {name=CW1}
C {symbols/nfet.sym} 0 300 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=s0}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=vss}
T {1 fin: one fin for each unit of leg weight} 95 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 440 0 0 {name=N5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 470 0 1 {name=l15 lab=up_gate0}
C {lab_pin.sym} -20 440 0 0 {name=l16 lab=up_nand0}
C {lab_pin.sym} 20 410 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l18 lab=vdd}
T {4 fins: fast pull-up turn-on, the follower rises late} 95 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 520 0 0 {name=N6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=up_gate0}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=up_nand0}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=vss}
T {1 fin: slow pull-up turn-off, evens the pad's fall} 95 514 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 680 0 0 {name=N7 model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 650 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l24 lab=up_gate0}
C {lab_pin.sym} 20 710 0 1 {name=l25 lab=up_tap0}
C {lab_pin.sym} 20 680 0 1 {name=l26 lab=vss}
T {32 fins: with its resistor, 560 ohm over the leg weight at tt} 95 674 0 0 0.15 0.15 {}
C {symbols/res.sym} 20 800 0 0 {name=R1 value=240}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=up_tap0}
C {lab_pin.sym} 20 830 0 1 {name=l28 lab=pad}
T {240 ohm: about half of the leg, keeps it linear} 95 794 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 0 0 0 {name=N8 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 30 0 1 {name=l29 lab=down_nand0}
C {lab_pin.sym} 500 0 0 0 {name=l30 lab=data_b}
C {lab_pin.sym} 540 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l32 lab=vdd}
T {1 fin: one fin for each unit of leg weight} 615 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 100 0 0 {name=N9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 130 0 1 {name=l33 lab=down_nand0}
C {lab_pin.sym} 500 100 0 0 {name=l34 lab=s0}
C {lab_pin.sym} 540 70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 100 0 1 {name=l36 lab=vdd}
T {1 fin: one fin for each unit of leg weight} 615 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 220 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 190 0 1 {name=l37 lab=down_nand0}
C {lab_pin.sym} 500 220 0 0 {name=l38 lab=data_b}
C {lab_pin.sym} 540 220 0 1 {name=l39 lab=vss}
T {1 fin: one fin for each unit of leg weight} 615 214 0 0 0.15 0.15 {}
N 540 250 540 270 {}
C {symbols/wire.sym} 540 270 0 0 {name=CW2}
C {symbols/nfet.sym} 520 300 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 300 0 0 {name=l40 lab=s0}
C {lab_pin.sym} 540 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l42 lab=vss}
T {1 fin: one fin for each unit of leg weight} 615 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 440 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 470 0 1 {name=l43 lab=down_gate0}
C {lab_pin.sym} 500 440 0 0 {name=l44 lab=down_nand0}
C {lab_pin.sym} 540 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 540 440 0 1 {name=l46 lab=vdd}
T {1 fin: slow pull-down turn-on, evens the pad's fall} 615 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 520 0 0 {name=N13 model=nmos_lvt nfin=3}
C {lab_pin.sym} 540 490 0 1 {name=l47 lab=down_gate0}
C {lab_pin.sym} 500 520 0 0 {name=l48 lab=down_nand0}
C {lab_pin.sym} 540 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l50 lab=vss}
T {3 fins: fast pull-down turn-off, the pad rises on time} 615 514 0 0 0.15 0.15 {}
C {symbols/res.sym} 540 640 0 0 {name=R2 value=285}
C {lab_pin.sym} 540 610 0 1 {name=l51 lab=pad}
C {lab_pin.sym} 540 670 0 1 {name=l52 lab=down_tap0}
T {285 ohm: about half of the leg, keeps it linear} 615 634 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 700 0 0 {name=N14 model=nmos_lvt nfin=20}
C {lab_pin.sym} 500 700 0 0 {name=l53 lab=down_gate0}
C {lab_pin.sym} 540 730 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l55 lab=vss}
T {20 fins: with its resistor, 560 ohm over the leg weight at tt} 615 694 0 0 0.15 0.15 {}
T {leg 1, weight 2} 1100 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1100 0 0 0 {name=N15 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1120 30 0 1 {name=l56 lab=up_nand1}
C {lab_pin.sym} 1080 0 0 0 {name=l57 lab=data}
C {lab_pin.sym} 1120 -30 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l59 lab=vdd}
T {2 fins: one fin for each unit of leg weight} 1195 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1100 100 0 0 {name=N16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1120 130 0 1 {name=l60 lab=up_nand1}
C {lab_pin.sym} 1080 100 0 0 {name=l61 lab=s1}
C {lab_pin.sym} 1120 70 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l63 lab=vdd}
T {2 fins: one fin for each unit of leg weight} 1195 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1100 220 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 190 0 1 {name=l64 lab=up_nand1}
C {lab_pin.sym} 1080 220 0 0 {name=l65 lab=data}
C {lab_pin.sym} 1120 220 0 1 {name=l66 lab=vss}
T {2 fins: one fin for each unit of leg weight} 1195 214 0 0 0.15 0.15 {}
N 1120 250 1120 270 {}
C {symbols/wire.sym} 1120 270 0 0 {name=CW3}
C {symbols/nfet.sym} 1100 300 0 0 {name=N18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1080 300 0 0 {name=l67 lab=s1}
C {lab_pin.sym} 1120 330 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l69 lab=vss}
T {2 fins: one fin for each unit of leg weight} 1195 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1100 440 0 0 {name=N19 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1120 470 0 1 {name=l70 lab=up_gate1}
C {lab_pin.sym} 1080 440 0 0 {name=l71 lab=up_nand1}
C {lab_pin.sym} 1120 410 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1120 440 0 1 {name=l73 lab=vdd}
T {8 fins: fast pull-up turn-on, the follower rises late} 1195 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1100 520 0 0 {name=N20 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 490 0 1 {name=l74 lab=up_gate1}
C {lab_pin.sym} 1080 520 0 0 {name=l75 lab=up_nand1}
C {lab_pin.sym} 1120 550 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l77 lab=vss}
T {2 fins: slow pull-up turn-off, evens the pad's fall} 1195 514 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1100 680 0 0 {name=N21 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1120 650 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1080 680 0 0 {name=l79 lab=up_gate1}
C {lab_pin.sym} 1120 710 0 1 {name=l80 lab=up_tap1}
C {lab_pin.sym} 1120 680 0 1 {name=l81 lab=vss}
T {64 fins: with its resistor, 560 ohm over the leg weight at tt} 1195 674 0 0 0.15 0.15 {}
C {symbols/res.sym} 1120 800 0 0 {name=R3 value=120}
C {lab_pin.sym} 1120 770 0 1 {name=l82 lab=up_tap1}
C {lab_pin.sym} 1120 830 0 1 {name=l83 lab=pad}
T {120 ohm: about half of the leg, keeps it linear} 1195 794 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1620 0 0 0 {name=N22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1640 30 0 1 {name=l84 lab=down_nand1}
C {lab_pin.sym} 1600 0 0 0 {name=l85 lab=data_b}
C {lab_pin.sym} 1640 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1640 0 0 1 {name=l87 lab=vdd}
T {2 fins: one fin for each unit of leg weight} 1715 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1620 100 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1640 130 0 1 {name=l88 lab=down_nand1}
C {lab_pin.sym} 1600 100 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 1640 70 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1640 100 0 1 {name=l91 lab=vdd}
T {2 fins: one fin for each unit of leg weight} 1715 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1620 220 0 0 {name=N24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1640 190 0 1 {name=l92 lab=down_nand1}
C {lab_pin.sym} 1600 220 0 0 {name=l93 lab=data_b}
C {lab_pin.sym} 1640 220 0 1 {name=l94 lab=vss}
T {2 fins: one fin for each unit of leg weight} 1715 214 0 0 0.15 0.15 {}
N 1640 250 1640 270 {}
C {symbols/wire.sym} 1640 270 0 0 {name=CW4}
C {symbols/nfet.sym} 1620 300 0 0 {name=N25 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1600 300 0 0 {name=l95 lab=s1}
C {lab_pin.sym} 1640 330 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1640 300 0 1 {name=l97 lab=vss}
T {2 fins: one fin for each unit of leg weight} 1715 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1620 440 0 0 {name=N26 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1640 470 0 1 {name=l98 lab=down_gate1}
C {lab_pin.sym} 1600 440 0 0 {name=l99 lab=down_nand1}
C {lab_pin.sym} 1640 410 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1640 440 0 1 {name=l101 lab=vdd}
T {2 fins: slow pull-down turn-on, evens the pad's fall} 1715 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1620 520 0 0 {name=N27 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1640 490 0 1 {name=l102 lab=down_gate1}
C {lab_pin.sym} 1600 520 0 0 {name=l103 lab=down_nand1}
C {lab_pin.sym} 1640 550 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1640 520 0 1 {name=l105 lab=vss}
T {6 fins: fast pull-down turn-off, the pad rises on time} 1715 514 0 0 0.15 0.15 {}
C {symbols/res.sym} 1640 640 0 0 {name=R4 value=142.5}
C {lab_pin.sym} 1640 610 0 1 {name=l106 lab=pad}
C {lab_pin.sym} 1640 670 0 1 {name=l107 lab=down_tap1}
T {142.5 ohm: about half of the leg, keeps it linear} 1715 634 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1620 700 0 0 {name=N28 model=nmos_lvt nfin=40}
C {lab_pin.sym} 1600 700 0 0 {name=l108 lab=down_gate1}
C {lab_pin.sym} 1640 730 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1640 700 0 1 {name=l110 lab=vss}
T {40 fins: with its resistor, 560 ohm over the leg weight at tt} 1715 694 0 0 0.15 0.15 {}
T {leg 2, weight 4} 2200 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 2200 0 0 0 {name=N29 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 30 0 1 {name=l111 lab=up_nand2}
C {lab_pin.sym} 2180 0 0 0 {name=l112 lab=data}
C {lab_pin.sym} 2220 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l114 lab=vdd}
T {4 fins: one fin for each unit of leg weight} 2295 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2200 100 0 0 {name=N30 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 130 0 1 {name=l115 lab=up_nand2}
C {lab_pin.sym} 2180 100 0 0 {name=l116 lab=s2}
C {lab_pin.sym} 2220 70 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2220 100 0 1 {name=l118 lab=vdd}
T {4 fins: one fin for each unit of leg weight} 2295 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2200 220 0 0 {name=N31 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 190 0 1 {name=l119 lab=up_nand2}
C {lab_pin.sym} 2180 220 0 0 {name=l120 lab=data}
C {lab_pin.sym} 2220 220 0 1 {name=l121 lab=vss}
T {4 fins: one fin for each unit of leg weight} 2295 214 0 0 0.15 0.15 {}
N 2220 250 2220 270 {}
C {symbols/wire.sym} 2220 270 0 0 {name=CW5}
C {symbols/nfet.sym} 2200 300 0 0 {name=N32 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2180 300 0 0 {name=l122 lab=s2}
C {lab_pin.sym} 2220 330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l124 lab=vss}
T {4 fins: one fin for each unit of leg weight} 2295 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2200 440 0 0 {name=N33 model=pmos_lvt nfin=16}
C {lab_pin.sym} 2220 470 0 1 {name=l125 lab=up_gate2}
C {lab_pin.sym} 2180 440 0 0 {name=l126 lab=up_nand2}
C {lab_pin.sym} 2220 410 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2220 440 0 1 {name=l128 lab=vdd}
T {16 fins: fast pull-up turn-on, the follower rises late} 2295 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2200 520 0 0 {name=N34 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 490 0 1 {name=l129 lab=up_gate2}
C {lab_pin.sym} 2180 520 0 0 {name=l130 lab=up_nand2}
C {lab_pin.sym} 2220 550 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2220 520 0 1 {name=l132 lab=vss}
T {4 fins: slow pull-up turn-off, evens the pad's fall} 2295 514 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2200 680 0 0 {name=N35 model=nmos_lvt nfin=128}
C {lab_pin.sym} 2220 650 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2180 680 0 0 {name=l134 lab=up_gate2}
C {lab_pin.sym} 2220 710 0 1 {name=l135 lab=up_tap2}
C {lab_pin.sym} 2220 680 0 1 {name=l136 lab=vss}
T {128 fins: with its resistor, 560 ohm over the leg weight at tt} 2295 674 0 0 0.15 0.15 {}
C {symbols/res.sym} 2220 800 0 0 {name=R5 value=60}
C {lab_pin.sym} 2220 770 0 1 {name=l137 lab=up_tap2}
C {lab_pin.sym} 2220 830 0 1 {name=l138 lab=pad}
T {60 ohm: about half of the leg, keeps it linear} 2295 794 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2720 0 0 0 {name=N36 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2740 30 0 1 {name=l139 lab=down_nand2}
C {lab_pin.sym} 2700 0 0 0 {name=l140 lab=data_b}
C {lab_pin.sym} 2740 -30 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l142 lab=vdd}
T {4 fins: one fin for each unit of leg weight} 2815 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2720 100 0 0 {name=N37 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2740 130 0 1 {name=l143 lab=down_nand2}
C {lab_pin.sym} 2700 100 0 0 {name=l144 lab=s2}
C {lab_pin.sym} 2740 70 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2740 100 0 1 {name=l146 lab=vdd}
T {4 fins: one fin for each unit of leg weight} 2815 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2720 220 0 0 {name=N38 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2740 190 0 1 {name=l147 lab=down_nand2}
C {lab_pin.sym} 2700 220 0 0 {name=l148 lab=data_b}
C {lab_pin.sym} 2740 220 0 1 {name=l149 lab=vss}
T {4 fins: one fin for each unit of leg weight} 2815 214 0 0 0.15 0.15 {}
N 2740 250 2740 270 {}
C {symbols/wire.sym} 2740 270 0 0 {name=CW6}
C {symbols/nfet.sym} 2720 300 0 0 {name=N39 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2700 300 0 0 {name=l150 lab=s2}
C {lab_pin.sym} 2740 330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2740 300 0 1 {name=l152 lab=vss}
T {4 fins: one fin for each unit of leg weight} 2815 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2720 440 0 0 {name=N40 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2740 470 0 1 {name=l153 lab=down_gate2}
C {lab_pin.sym} 2700 440 0 0 {name=l154 lab=down_nand2}
C {lab_pin.sym} 2740 410 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2740 440 0 1 {name=l156 lab=vdd}
T {4 fins: slow pull-down turn-on, evens the pad's fall} 2815 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2720 520 0 0 {name=N41 model=nmos_lvt nfin=12}
C {lab_pin.sym} 2740 490 0 1 {name=l157 lab=down_gate2}
C {lab_pin.sym} 2700 520 0 0 {name=l158 lab=down_nand2}
C {lab_pin.sym} 2740 550 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2740 520 0 1 {name=l160 lab=vss}
T {12 fins: fast pull-down turn-off, the pad rises on time} 2815 514 0 0 0.15 0.15 {}
C {symbols/res.sym} 2740 640 0 0 {name=R6 value=71.25}
C {lab_pin.sym} 2740 610 0 1 {name=l161 lab=pad}
C {lab_pin.sym} 2740 670 0 1 {name=l162 lab=down_tap2}
T {71.25 ohm: about half of the leg, keeps it linear} 2815 634 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2720 700 0 0 {name=N42 model=nmos_lvt nfin=80}
C {lab_pin.sym} 2700 700 0 0 {name=l163 lab=down_gate2}
C {lab_pin.sym} 2740 730 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2740 700 0 1 {name=l165 lab=vss}
T {80 fins: with its resistor, 560 ohm over the leg weight at tt} 2815 694 0 0 0.15 0.15 {}
T {leg 3, weight 8} 3300 -160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 3300 0 0 0 {name=N43 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3320 30 0 1 {name=l166 lab=up_nand3}
C {lab_pin.sym} 3280 0 0 0 {name=l167 lab=data}
C {lab_pin.sym} 3320 -30 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l169 lab=vdd}
T {8 fins: one fin for each unit of leg weight} 3395 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3300 100 0 0 {name=N44 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3320 130 0 1 {name=l170 lab=up_nand3}
C {lab_pin.sym} 3280 100 0 0 {name=l171 lab=s3}
C {lab_pin.sym} 3320 70 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 3320 100 0 1 {name=l173 lab=vdd}
T {8 fins: one fin for each unit of leg weight} 3395 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3300 220 0 0 {name=N45 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3320 190 0 1 {name=l174 lab=up_nand3}
C {lab_pin.sym} 3280 220 0 0 {name=l175 lab=data}
C {lab_pin.sym} 3320 220 0 1 {name=l176 lab=vss}
T {8 fins: one fin for each unit of leg weight} 3395 214 0 0 0.15 0.15 {}
N 3320 250 3320 270 {}
C {symbols/wire.sym} 3320 270 0 0 {name=CW7}
C {symbols/nfet.sym} 3300 300 0 0 {name=N46 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3280 300 0 0 {name=l177 lab=s3}
C {lab_pin.sym} 3320 330 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 3320 300 0 1 {name=l179 lab=vss}
T {8 fins: one fin for each unit of leg weight} 3395 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3300 440 0 0 {name=N47 model=pmos_lvt nfin=32}
C {lab_pin.sym} 3320 470 0 1 {name=l180 lab=up_gate3}
C {lab_pin.sym} 3280 440 0 0 {name=l181 lab=up_nand3}
C {lab_pin.sym} 3320 410 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 3320 440 0 1 {name=l183 lab=vdd}
T {32 fins: fast pull-up turn-on, the follower rises late} 3395 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3300 520 0 0 {name=N48 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3320 490 0 1 {name=l184 lab=up_gate3}
C {lab_pin.sym} 3280 520 0 0 {name=l185 lab=up_nand3}
C {lab_pin.sym} 3320 550 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 3320 520 0 1 {name=l187 lab=vss}
T {8 fins: slow pull-up turn-off, evens the pad's fall} 3395 514 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3300 680 0 0 {name=N49 model=nmos_lvt nfin=256}
C {lab_pin.sym} 3320 650 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 3280 680 0 0 {name=l189 lab=up_gate3}
C {lab_pin.sym} 3320 710 0 1 {name=l190 lab=up_tap3}
C {lab_pin.sym} 3320 680 0 1 {name=l191 lab=vss}
T {256 fins: with its resistor, 560 ohm over the leg weight at tt} 3395 674 0 0 0.15 0.15 {}
C {symbols/res.sym} 3320 800 0 0 {name=R7 value=30}
C {lab_pin.sym} 3320 770 0 1 {name=l192 lab=up_tap3}
C {lab_pin.sym} 3320 830 0 1 {name=l193 lab=pad}
T {30 ohm: about half of the leg, keeps it linear} 3395 794 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3820 0 0 0 {name=N50 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3840 30 0 1 {name=l194 lab=down_nand3}
C {lab_pin.sym} 3800 0 0 0 {name=l195 lab=data_b}
C {lab_pin.sym} 3840 -30 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 3840 0 0 1 {name=l197 lab=vdd}
T {8 fins: one fin for each unit of leg weight} 3915 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3820 100 0 0 {name=N51 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3840 130 0 1 {name=l198 lab=down_nand3}
C {lab_pin.sym} 3800 100 0 0 {name=l199 lab=s3}
C {lab_pin.sym} 3840 70 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 3840 100 0 1 {name=l201 lab=vdd}
T {8 fins: one fin for each unit of leg weight} 3915 94 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3820 220 0 0 {name=N52 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3840 190 0 1 {name=l202 lab=down_nand3}
C {lab_pin.sym} 3800 220 0 0 {name=l203 lab=data_b}
C {lab_pin.sym} 3840 220 0 1 {name=l204 lab=vss}
T {8 fins: one fin for each unit of leg weight} 3915 214 0 0 0.15 0.15 {}
N 3840 250 3840 270 {}
C {symbols/wire.sym} 3840 270 0 0 {name=CW8}
C {symbols/nfet.sym} 3820 300 0 0 {name=N53 model=nmos_lvt nfin=8}
C {lab_pin.sym} 3800 300 0 0 {name=l205 lab=s3}
C {lab_pin.sym} 3840 330 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 3840 300 0 1 {name=l207 lab=vss}
T {8 fins: one fin for each unit of leg weight} 3915 294 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3820 440 0 0 {name=N54 model=pmos_lvt nfin=8}
C {lab_pin.sym} 3840 470 0 1 {name=l208 lab=down_gate3}
C {lab_pin.sym} 3800 440 0 0 {name=l209 lab=down_nand3}
C {lab_pin.sym} 3840 410 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 3840 440 0 1 {name=l211 lab=vdd}
T {8 fins: slow pull-down turn-on, evens the pad's fall} 3915 434 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3820 520 0 0 {name=N55 model=nmos_lvt nfin=24}
C {lab_pin.sym} 3840 490 0 1 {name=l212 lab=down_gate3}
C {lab_pin.sym} 3800 520 0 0 {name=l213 lab=down_nand3}
C {lab_pin.sym} 3840 550 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 3840 520 0 1 {name=l215 lab=vss}
T {24 fins: fast pull-down turn-off, the pad rises on time} 3915 514 0 0 0.15 0.15 {}
C {symbols/res.sym} 3840 640 0 0 {name=R8 value=35.625}
C {lab_pin.sym} 3840 610 0 1 {name=l216 lab=pad}
C {lab_pin.sym} 3840 670 0 1 {name=l217 lab=down_tap3}
T {35.625 ohm: about half of the leg, keeps it linear} 3915 634 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3820 700 0 0 {name=N56 model=nmos_lvt nfin=160}
C {lab_pin.sym} 3800 700 0 0 {name=l218 lab=down_gate3}
C {lab_pin.sym} 3840 730 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3840 700 0 1 {name=l220 lab=vss}
T {160 fins: with its resistor, 560 ohm over the leg weight at tt} 3915 694 0 0 0.15 0.15 {}
T {pad bleed} 4400 -160 0 0 0.3 0.3 {}
C {symbols/res.sym} 4400 640 0 0 {name=R9 value=1500}
C {lab_pin.sym} 4400 610 0 1 {name=l221 lab=pad}
C {lab_pin.sym} 4400 670 0 1 {name=l222 lab=vss}
T {1.5 kohm: takes 0.3 mA at the open pad's high level, where the follower still conducts well} 4475 634 0 0 0.15 0.15 {}
T {The follower's current falls off exponentially as an open pad nears its high level, so the pad} 0 1060 0 0 0.15 0.15 {}
T {creeps up for many UI and a lone one falls short. The bleed holds the pad where the follower is} 0 1080 0 0 0.15 0.15 {}
T {still on, which ends the creep within a UI or two. In long mode it draws 0.1 mA beside the termination.} 0 1100 0 0 0.15 0.15 {}
T {The pull-up side turns on fast and off slowly, and the pull-down side the other way round, because} 0 1000 0 0 0.15 0.15 {}
T {the source-follower pull-up starts its edge later than the pull-down. This evens the pad's duty cycle.} 0 1020 0 0 0.15 0.15 {}
C {symbols/wire.sym} 20 30 0 0 {name=CW9}
C {symbols/wire.sym} 20 470 0 0 {name=CW10}
C {symbols/wire.sym} 20 710 0 0 {name=CW11}
C {symbols/wire.sym} 20 830 0 0 {name=CW12}
C {symbols/wire.sym} 540 30 0 0 {name=CW13}
C {symbols/wire.sym} 540 470 0 0 {name=CW14}
C {symbols/wire.sym} 540 670 0 0 {name=CW15}
C {symbols/wire.sym} 1120 30 0 0 {name=CW16}
C {symbols/wire.sym} 1120 470 0 0 {name=CW17}
C {symbols/wire.sym} 1120 710 0 0 {name=CW18}
C {symbols/wire.sym} 1640 30 0 0 {name=CW19}
C {symbols/wire.sym} 1640 470 0 0 {name=CW20}
C {symbols/wire.sym} 1640 670 0 0 {name=CW21}
C {symbols/wire.sym} 2220 30 0 0 {name=CW22}
C {symbols/wire.sym} 2220 470 0 0 {name=CW23}
C {symbols/wire.sym} 2220 710 0 0 {name=CW24}
C {symbols/wire.sym} 2740 30 0 0 {name=CW25}
C {symbols/wire.sym} 2740 470 0 0 {name=CW26}
C {symbols/wire.sym} 2740 670 0 0 {name=CW27}
C {symbols/wire.sym} 3320 30 0 0 {name=CW28}
C {symbols/wire.sym} 3320 470 0 0 {name=CW29}
C {symbols/wire.sym} 3320 710 0 0 {name=CW30}
C {symbols/wire.sym} 3840 30 0 0 {name=CW31}
C {symbols/wire.sym} 3840 470 0 0 {name=CW32}
C {symbols/wire.sym} 3840 670 0 0 {name=CW33}
