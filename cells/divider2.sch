v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=rst}
C {opin.sym} -700 -320 0 0 {name=p3 lab=p0}
C {opin.sym} -700 -280 0 0 {name=p4 lab=p1}
C {opin.sym} -700 -240 0 0 {name=p5 lab=p2}
C {opin.sym} -700 -200 0 0 {name=p6 lab=p3}
C {opin.sym} -700 -160 0 0 {name=p7 lab=rst_sync}
C {iopin.sym} -700 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p9 lab=vss}
T {Clock pair} 0 -480 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 -400 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=clock_early}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {4 fins lvt: a faster rising clock_early opens the master as early after a falling ck as the slave after a rising one} 70 -410 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 -300 0 0 {name=N2 model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=clock_early}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {2 fins lvt: as the P device} 70 -310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 -150 0 0 {name=N3 model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 -150 0 0 {name=l9 lab=clock_early}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=clock}
C {lab_pin.sym} 20 -180 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=vdd}
T {3 fins lvt: drives the latch and flop gates} 70 -160 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 -50 0 0 {name=N4 model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=clock_early}
C {lab_pin.sym} 20 -80 0 1 {name=l14 lab=clock}
C {lab_pin.sym} 20 -20 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l16 lab=vss}
T {2 fins lvt: as the P device} 70 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 100 0 0 {name=N5 model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 20 130 0 1 {name=l18 lab=clock_late}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vdd}
T {3 fins lvt: same as the first clock inverter} 70 90 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 200 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 20 170 0 1 {name=l22 lab=clock_late}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {2 fins lvt: as the P device} 70 190 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 350 0 0 {name=N7 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 350 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l26 lab=clock_late}
C {lab_pin.sym} 20 380 0 1 {name=l27 lab=clock_bar}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=vss}
T {3 fins lvt: always on, its delay matches the second clock inverter} 70 340 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 450 0 0 {name=N8 model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 450 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=clock_late}
C {lab_pin.sym} 20 420 0 1 {name=l31 lab=clock_bar}
C {lab_pin.sym} 20 450 0 1 {name=l32 lab=vdd}
T {3 fins lvt: always on, with the N device} 70 440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N9 model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=clock}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=clock_bar}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {1 fin lvt: weak cross coupling pulls the two clocks into step} 70 590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 700 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 700 0 0 {name=l37 lab=clock}
C {lab_pin.sym} 20 670 0 1 {name=l38 lab=clock_bar}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vss}
T {1 fin lvt: as the P device} 70 690 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 850 0 0 {name=N11 model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 850 0 0 {name=l41 lab=clock_bar}
C {lab_pin.sym} 20 880 0 1 {name=l42 lab=clock}
C {lab_pin.sym} 20 820 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l44 lab=vdd}
T {1 fin lvt: weak cross coupling pulls the two clocks into step} 70 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 950 0 0 {name=N12 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 950 0 0 {name=l45 lab=clock_bar}
C {lab_pin.sym} 20 920 0 1 {name=l46 lab=clock}
C {lab_pin.sym} 20 980 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l48 lab=vss}
T {1 fin lvt: as the P device} 70 940 0 0 0.15 0.15 {}
T {Slave latch, open while ck is high} 1000 -480 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 1000 -400 0 0 {name=N13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 -400 0 0 {name=l49 lab=clock}
C {lab_pin.sym} 1020 -430 0 1 {name=l50 lab=p3}
C {lab_pin.sym} 1020 -370 0 1 {name=l51 lab=slave_true}
C {lab_pin.sym} 1020 -400 0 1 {name=l52 lab=vss}
T {2 fins lvt: overrides the 1-fin keeper well inside half a clock period at ss} 1070 -410 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 -300 0 0 {name=N14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 -300 0 0 {name=l53 lab=clock_bar}
C {lab_pin.sym} 1020 -270 0 1 {name=l54 lab=p3}
C {lab_pin.sym} 1020 -330 0 1 {name=l55 lab=slave_true}
C {lab_pin.sym} 1020 -300 0 1 {name=l56 lab=vdd}
T {2 fins lvt: as the N device, passes the high level} 1070 -310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 -150 0 0 {name=N15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 -150 0 0 {name=l57 lab=clock}
C {lab_pin.sym} 1020 -180 0 1 {name=l58 lab=p1}
C {lab_pin.sym} 1020 -120 0 1 {name=l59 lab=slave_comp}
C {lab_pin.sym} 1020 -150 0 1 {name=l60 lab=vss}
T {2 fins lvt: same as the true side} 1070 -160 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 -50 0 0 {name=N16 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 -50 0 0 {name=l61 lab=clock_bar}
C {lab_pin.sym} 1020 -20 0 1 {name=l62 lab=p1}
C {lab_pin.sym} 1020 -80 0 1 {name=l63 lab=slave_comp}
C {lab_pin.sym} 1020 -50 0 1 {name=l64 lab=vdd}
T {2 fins lvt: same as the true side} 1070 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 100 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 100 0 0 {name=l65 lab=slave_true}
C {lab_pin.sym} 1020 130 0 1 {name=l66 lab=slave_comp}
C {lab_pin.sym} 1020 70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 100 0 1 {name=l68 lab=vdd}
T {1 fin rvt: weak keeper, holds the state while the gates are off} 1070 90 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 200 0 0 {name=N18 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 200 0 0 {name=l69 lab=slave_true}
C {lab_pin.sym} 1020 170 0 1 {name=l70 lab=slave_comp}
C {lab_pin.sym} 1020 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l72 lab=vss}
T {1 fin rvt: as the P device} 1070 190 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 350 0 0 {name=N19 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 350 0 0 {name=l73 lab=slave_comp}
C {lab_pin.sym} 1020 380 0 1 {name=l74 lab=slave_true}
C {lab_pin.sym} 1020 320 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 350 0 1 {name=l76 lab=vdd}
T {1 fin rvt: weak keeper, holds the state while the gates are off} 1070 340 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 450 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=slave_comp}
C {lab_pin.sym} 1020 420 0 1 {name=l78 lab=slave_true}
C {lab_pin.sym} 1020 480 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=l80 lab=vss}
T {1 fin rvt: as the P device} 1070 440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 600 0 0 {name=N21 model=nmos_rvt nfin=3}
C {lab_pin.sym} 980 600 0 0 {name=l81 lab=rst_sync}
C {lab_pin.sym} 1020 570 0 1 {name=l82 lab=slave_true}
C {lab_pin.sym} 1020 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l84 lab=vss}
T {3 fins rvt: wins against the input gate and driver while the reset holds} 1070 590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 700 0 0 {name=N22 model=pmos_rvt nfin=3}
C {lab_pin.sym} 980 700 0 0 {name=l85 lab=reset_bar}
C {lab_pin.sym} 1020 730 0 1 {name=l86 lab=slave_comp}
C {lab_pin.sym} 1020 670 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 700 0 1 {name=l88 lab=vdd}
T {3 fins rvt: same strength as the reset pull-down} 1070 690 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 850 0 0 {name=N23 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 850 0 0 {name=l89 lab=slave_comp}
C {lab_pin.sym} 1020 880 0 1 {name=l90 lab=p0}
C {lab_pin.sym} 1020 820 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 850 0 1 {name=l92 lab=vdd}
T {2 fins lvt: drives the other latch and the phase buffer} 1070 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 950 0 0 {name=N24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 950 0 0 {name=l93 lab=slave_comp}
C {lab_pin.sym} 1020 920 0 1 {name=l94 lab=p0}
C {lab_pin.sym} 1020 980 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1020 950 0 1 {name=l96 lab=vss}
T {2 fins lvt: as the P device} 1070 940 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 1100 0 0 {name=N25 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1100 0 0 {name=l97 lab=slave_true}
C {lab_pin.sym} 1020 1130 0 1 {name=l98 lab=p2}
C {lab_pin.sym} 1020 1070 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1020 1100 0 1 {name=l100 lab=vdd}
T {2 fins lvt: same as the other output} 1070 1090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 1200 0 0 {name=N26 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1200 0 0 {name=l101 lab=slave_true}
C {lab_pin.sym} 1020 1170 0 1 {name=l102 lab=p2}
C {lab_pin.sym} 1020 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=l104 lab=vss}
T {2 fins lvt: as the P device} 1070 1190 0 0 0.15 0.15 {}
T {Master latch, open while ck is low} 2000 -480 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 2000 -400 0 0 {name=N27 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1980 -400 0 0 {name=l105 lab=clock_bar}
C {lab_pin.sym} 2020 -430 0 1 {name=l106 lab=p0}
C {lab_pin.sym} 2020 -370 0 1 {name=l107 lab=master_true}
C {lab_pin.sym} 2020 -400 0 1 {name=l108 lab=vss}
T {2 fins lvt: overrides the 1-fin keeper well inside half a clock period at ss} 2070 -410 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 -300 0 0 {name=N28 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1980 -300 0 0 {name=l109 lab=clock}
C {lab_pin.sym} 2020 -270 0 1 {name=l110 lab=p0}
C {lab_pin.sym} 2020 -330 0 1 {name=l111 lab=master_true}
C {lab_pin.sym} 2020 -300 0 1 {name=l112 lab=vdd}
T {2 fins lvt: as the N device, passes the high level} 2070 -310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 -150 0 0 {name=N29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1980 -150 0 0 {name=l113 lab=clock_bar}
C {lab_pin.sym} 2020 -180 0 1 {name=l114 lab=p2}
C {lab_pin.sym} 2020 -120 0 1 {name=l115 lab=master_comp}
C {lab_pin.sym} 2020 -150 0 1 {name=l116 lab=vss}
T {2 fins lvt: same as the true side} 2070 -160 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 -50 0 0 {name=N30 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1980 -50 0 0 {name=l117 lab=clock}
C {lab_pin.sym} 2020 -20 0 1 {name=l118 lab=p2}
C {lab_pin.sym} 2020 -80 0 1 {name=l119 lab=master_comp}
C {lab_pin.sym} 2020 -50 0 1 {name=l120 lab=vdd}
T {2 fins lvt: same as the true side} 2070 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 100 0 0 {name=N31 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1980 100 0 0 {name=l121 lab=master_true}
C {lab_pin.sym} 2020 130 0 1 {name=l122 lab=master_comp}
C {lab_pin.sym} 2020 70 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2020 100 0 1 {name=l124 lab=vdd}
T {1 fin rvt: weak keeper, holds the state while the gates are off} 2070 90 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 200 0 0 {name=N32 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1980 200 0 0 {name=l125 lab=master_true}
C {lab_pin.sym} 2020 170 0 1 {name=l126 lab=master_comp}
C {lab_pin.sym} 2020 230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l128 lab=vss}
T {1 fin rvt: as the P device} 2070 190 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 350 0 0 {name=N33 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1980 350 0 0 {name=l129 lab=master_comp}
C {lab_pin.sym} 2020 380 0 1 {name=l130 lab=master_true}
C {lab_pin.sym} 2020 320 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2020 350 0 1 {name=l132 lab=vdd}
T {1 fin rvt: weak keeper, holds the state while the gates are off} 2070 340 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 450 0 0 {name=N34 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1980 450 0 0 {name=l133 lab=master_comp}
C {lab_pin.sym} 2020 420 0 1 {name=l134 lab=master_true}
C {lab_pin.sym} 2020 480 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l136 lab=vss}
T {1 fin rvt: as the P device} 2070 440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 600 0 0 {name=N35 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1980 600 0 0 {name=l137 lab=rst_sync}
C {lab_pin.sym} 2020 570 0 1 {name=l138 lab=master_true}
C {lab_pin.sym} 2020 630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l140 lab=vss}
T {3 fins rvt: wins against the input gate and driver while the reset holds} 2070 590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 700 0 0 {name=N36 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1980 700 0 0 {name=l141 lab=reset_bar}
C {lab_pin.sym} 2020 730 0 1 {name=l142 lab=master_comp}
C {lab_pin.sym} 2020 670 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 700 0 1 {name=l144 lab=vdd}
T {3 fins rvt: same strength as the reset pull-down} 2070 690 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 850 0 0 {name=N37 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1980 850 0 0 {name=l145 lab=master_comp}
C {lab_pin.sym} 2020 880 0 1 {name=l146 lab=p1}
C {lab_pin.sym} 2020 820 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2020 850 0 1 {name=l148 lab=vdd}
T {2 fins lvt: drives the other latch and the phase buffer} 2070 840 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 950 0 0 {name=N38 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1980 950 0 0 {name=l149 lab=master_comp}
C {lab_pin.sym} 2020 920 0 1 {name=l150 lab=p1}
C {lab_pin.sym} 2020 980 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2020 950 0 1 {name=l152 lab=vss}
T {2 fins lvt: as the P device} 2070 940 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2000 1100 0 0 {name=N39 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1980 1100 0 0 {name=l153 lab=master_true}
C {lab_pin.sym} 2020 1130 0 1 {name=l154 lab=p3}
C {lab_pin.sym} 2020 1070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2020 1100 0 1 {name=l156 lab=vdd}
T {2 fins lvt: same as the other output} 2070 1090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 1200 0 0 {name=N40 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1980 1200 0 0 {name=l157 lab=master_true}
C {lab_pin.sym} 2020 1170 0 1 {name=l158 lab=p3}
C {lab_pin.sym} 2020 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l160 lab=vss}
T {2 fins lvt: as the P device} 2070 1190 0 0 0.15 0.15 {}
T {The latches are forced while rst_sync is high. The slave's gates then fight the reset in} 1000 1300 0 0 0.2 0.2 {}
T {each high phase of ck, which the 3-fin reset devices win, and p1 and p3 sag to about 0.35 V} 1000 1330 0 0 0.2 0.2 {}
T {meanwhile. rst_sync falls after a falling edge of ck, so the first rising edge of ck raises p0.} 1000 1360 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1000 1500 0 0 {name=N41 model=pmos_lvt nfin=2}
C {lab_pin.sym} 980 1500 0 0 {name=l161 lab=rst_sync}
C {lab_pin.sym} 1020 1530 0 1 {name=l162 lab=reset_bar}
C {lab_pin.sym} 1020 1470 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1020 1500 0 1 {name=l164 lab=vdd}
T {2 fins lvt: releases the pull-ups soon after rst_sync falls} 1070 1490 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 1600 0 0 {name=N42 model=nmos_lvt nfin=2}
C {lab_pin.sym} 980 1600 0 0 {name=l165 lab=rst_sync}
C {lab_pin.sym} 1020 1570 0 1 {name=l166 lab=reset_bar}
C {lab_pin.sym} 1020 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1020 1600 0 1 {name=l168 lab=vss}
T {2 fins lvt: as the P device} 1070 1590 0 0 0.15 0.15 {}
T {Reset synchroniser, two flops that release on the falling edge of ck} 3000 -520 0 0 0.3 0.3 {}
T {First flop} 3000 -480 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 3000 -400 0 0 {name=N43 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2980 -400 0 0 {name=l169 lab=clock}
C {lab_pin.sym} 3020 -430 0 1 {name=l170 lab=rst}
C {lab_pin.sym} 3020 -370 0 1 {name=l171 lab=first_master}
C {lab_pin.sym} 3020 -400 0 1 {name=l172 lab=vss}
T {2 fins lvt: fast release, rst_sync must fall before the next rising ck} 3070 -410 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 -300 0 0 {name=N44 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2980 -300 0 0 {name=l173 lab=clock_bar}
C {lab_pin.sym} 3020 -270 0 1 {name=l174 lab=rst}
C {lab_pin.sym} 3020 -330 0 1 {name=l175 lab=first_master}
C {lab_pin.sym} 3020 -300 0 1 {name=l176 lab=vdd}
T {2 fins lvt: as the N device} 3070 -310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 -150 0 0 {name=N45 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2980 -150 0 0 {name=l177 lab=first_master}
C {lab_pin.sym} 3020 -120 0 1 {name=l178 lab=first_master_bar}
C {lab_pin.sym} 3020 -180 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3020 -150 0 1 {name=l180 lab=vdd}
T {2 fins lvt: fast release} 3070 -160 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 -50 0 0 {name=N46 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2980 -50 0 0 {name=l181 lab=first_master}
C {lab_pin.sym} 3020 -80 0 1 {name=l182 lab=first_master_bar}
C {lab_pin.sym} 3020 -20 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3020 -50 0 1 {name=l184 lab=vss}
T {2 fins lvt: as the P device} 3070 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 100 0 0 {name=N47 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2980 100 0 0 {name=l185 lab=first_master_bar}
C {lab_pin.sym} 3020 130 0 1 {name=l186 lab=first_hold_master}
C {lab_pin.sym} 3020 70 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 3020 100 0 1 {name=l188 lab=vdd}
T {1 fin rvt: keeper, minimum} 3070 90 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 200 0 0 {name=N48 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2980 200 0 0 {name=l189 lab=first_master_bar}
C {lab_pin.sym} 3020 170 0 1 {name=l190 lab=first_hold_master}
C {lab_pin.sym} 3020 230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l192 lab=vss}
T {1 fin rvt: keeper, minimum} 3070 190 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 350 0 0 {name=N49 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2980 350 0 0 {name=l193 lab=clock_bar}
C {lab_pin.sym} 3020 320 0 1 {name=l194 lab=first_hold_master}
C {lab_pin.sym} 3020 380 0 1 {name=l195 lab=first_master}
C {lab_pin.sym} 3020 350 0 1 {name=l196 lab=vss}
T {1 fin rvt: keeper gate, minimum} 3070 340 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 450 0 0 {name=N50 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2980 450 0 0 {name=l197 lab=clock}
C {lab_pin.sym} 3020 480 0 1 {name=l198 lab=first_hold_master}
C {lab_pin.sym} 3020 420 0 1 {name=l199 lab=first_master}
C {lab_pin.sym} 3020 450 0 1 {name=l200 lab=vdd}
T {1 fin rvt: keeper gate, minimum} 3070 440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 600 0 0 {name=N51 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2980 600 0 0 {name=l201 lab=request_bar}
C {lab_pin.sym} 3020 630 0 1 {name=l202 lab=first_master}
C {lab_pin.sym} 3020 570 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=l204 lab=vdd}
T {2 fins rvt: sets the flop without waiting for the clock} 3070 590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 750 0 0 {name=N52 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2980 750 0 0 {name=l205 lab=clock_bar}
C {lab_pin.sym} 3020 720 0 1 {name=l206 lab=first_master_bar}
C {lab_pin.sym} 3020 780 0 1 {name=l207 lab=first_slave}
C {lab_pin.sym} 3020 750 0 1 {name=l208 lab=vss}
T {2 fins lvt: fast release} 3070 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 850 0 0 {name=N53 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2980 850 0 0 {name=l209 lab=clock}
C {lab_pin.sym} 3020 880 0 1 {name=l210 lab=first_master_bar}
C {lab_pin.sym} 3020 820 0 1 {name=l211 lab=first_slave}
C {lab_pin.sym} 3020 850 0 1 {name=l212 lab=vdd}
T {2 fins lvt: as the N device} 3070 840 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 1000 0 0 {name=N54 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2980 1000 0 0 {name=l213 lab=first_slave}
C {lab_pin.sym} 3020 1030 0 1 {name=l214 lab=first_out}
C {lab_pin.sym} 3020 970 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 3020 1000 0 1 {name=l216 lab=vdd}
T {2 fins lvt: fast release} 3070 990 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 1100 0 0 {name=N55 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2980 1100 0 0 {name=l217 lab=first_slave}
C {lab_pin.sym} 3020 1070 0 1 {name=l218 lab=first_out}
C {lab_pin.sym} 3020 1130 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3020 1100 0 1 {name=l220 lab=vss}
T {2 fins lvt: as the P device} 3070 1090 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 1250 0 0 {name=N56 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2980 1250 0 0 {name=l221 lab=first_out}
C {lab_pin.sym} 3020 1280 0 1 {name=l222 lab=first_hold_slave}
C {lab_pin.sym} 3020 1220 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 3020 1250 0 1 {name=l224 lab=vdd}
T {1 fin rvt: keeper, minimum} 3070 1240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 1350 0 0 {name=N57 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2980 1350 0 0 {name=l225 lab=first_out}
C {lab_pin.sym} 3020 1320 0 1 {name=l226 lab=first_hold_slave}
C {lab_pin.sym} 3020 1380 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 3020 1350 0 1 {name=l228 lab=vss}
T {1 fin rvt: keeper, minimum} 3070 1340 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 1500 0 0 {name=N58 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2980 1500 0 0 {name=l229 lab=clock}
C {lab_pin.sym} 3020 1470 0 1 {name=l230 lab=first_hold_slave}
C {lab_pin.sym} 3020 1530 0 1 {name=l231 lab=first_slave}
C {lab_pin.sym} 3020 1500 0 1 {name=l232 lab=vss}
T {1 fin rvt: keeper gate, minimum} 3070 1490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 1600 0 0 {name=N59 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2980 1600 0 0 {name=l233 lab=clock_bar}
C {lab_pin.sym} 3020 1630 0 1 {name=l234 lab=first_hold_slave}
C {lab_pin.sym} 3020 1570 0 1 {name=l235 lab=first_slave}
C {lab_pin.sym} 3020 1600 0 1 {name=l236 lab=vdd}
T {1 fin rvt: keeper gate, minimum} 3070 1590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 1750 0 0 {name=N60 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2980 1750 0 0 {name=l237 lab=rst}
C {lab_pin.sym} 3020 1720 0 1 {name=l238 lab=first_slave}
C {lab_pin.sym} 3020 1780 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3020 1750 0 1 {name=l240 lab=vss}
T {2 fins rvt: sets the flop without waiting for the clock} 3070 1740 0 0 0.15 0.15 {}
T {Second flop} 4000 -480 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 4000 -400 0 0 {name=N61 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3980 -400 0 0 {name=l241 lab=clock}
C {lab_pin.sym} 4020 -430 0 1 {name=l242 lab=first_out}
C {lab_pin.sym} 4020 -370 0 1 {name=l243 lab=second_master}
C {lab_pin.sym} 4020 -400 0 1 {name=l244 lab=vss}
T {2 fins lvt: fast release, rst_sync must fall before the next rising ck} 4070 -410 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 -300 0 0 {name=N62 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3980 -300 0 0 {name=l245 lab=clock_bar}
C {lab_pin.sym} 4020 -270 0 1 {name=l246 lab=first_out}
C {lab_pin.sym} 4020 -330 0 1 {name=l247 lab=second_master}
C {lab_pin.sym} 4020 -300 0 1 {name=l248 lab=vdd}
T {2 fins lvt: as the N device} 4070 -310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 -150 0 0 {name=N63 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3980 -150 0 0 {name=l249 lab=second_master}
C {lab_pin.sym} 4020 -120 0 1 {name=l250 lab=second_master_bar}
C {lab_pin.sym} 4020 -180 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 4020 -150 0 1 {name=l252 lab=vdd}
T {2 fins lvt: fast release} 4070 -160 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 -50 0 0 {name=N64 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3980 -50 0 0 {name=l253 lab=second_master}
C {lab_pin.sym} 4020 -80 0 1 {name=l254 lab=second_master_bar}
C {lab_pin.sym} 4020 -20 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 4020 -50 0 1 {name=l256 lab=vss}
T {2 fins lvt: as the P device} 4070 -60 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 100 0 0 {name=N65 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3980 100 0 0 {name=l257 lab=second_master_bar}
C {lab_pin.sym} 4020 130 0 1 {name=l258 lab=second_hold_master}
C {lab_pin.sym} 4020 70 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 4020 100 0 1 {name=l260 lab=vdd}
T {1 fin rvt: keeper, minimum} 4070 90 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 200 0 0 {name=N66 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3980 200 0 0 {name=l261 lab=second_master_bar}
C {lab_pin.sym} 4020 170 0 1 {name=l262 lab=second_hold_master}
C {lab_pin.sym} 4020 230 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 4020 200 0 1 {name=l264 lab=vss}
T {1 fin rvt: keeper, minimum} 4070 190 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 350 0 0 {name=N67 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3980 350 0 0 {name=l265 lab=clock_bar}
C {lab_pin.sym} 4020 320 0 1 {name=l266 lab=second_hold_master}
C {lab_pin.sym} 4020 380 0 1 {name=l267 lab=second_master}
C {lab_pin.sym} 4020 350 0 1 {name=l268 lab=vss}
T {1 fin rvt: keeper gate, minimum} 4070 340 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 450 0 0 {name=N68 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3980 450 0 0 {name=l269 lab=clock}
C {lab_pin.sym} 4020 480 0 1 {name=l270 lab=second_hold_master}
C {lab_pin.sym} 4020 420 0 1 {name=l271 lab=second_master}
C {lab_pin.sym} 4020 450 0 1 {name=l272 lab=vdd}
T {1 fin rvt: keeper gate, minimum} 4070 440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 600 0 0 {name=N69 model=pmos_rvt nfin=2}
C {lab_pin.sym} 3980 600 0 0 {name=l273 lab=request_bar}
C {lab_pin.sym} 4020 630 0 1 {name=l274 lab=second_master}
C {lab_pin.sym} 4020 570 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 4020 600 0 1 {name=l276 lab=vdd}
T {2 fins rvt: sets the flop without waiting for the clock} 4070 590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 750 0 0 {name=N70 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3980 750 0 0 {name=l277 lab=clock_bar}
C {lab_pin.sym} 4020 720 0 1 {name=l278 lab=second_master_bar}
C {lab_pin.sym} 4020 780 0 1 {name=l279 lab=second_slave}
C {lab_pin.sym} 4020 750 0 1 {name=l280 lab=vss}
T {2 fins lvt: fast release} 4070 740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 850 0 0 {name=N71 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3980 850 0 0 {name=l281 lab=clock}
C {lab_pin.sym} 4020 880 0 1 {name=l282 lab=second_master_bar}
C {lab_pin.sym} 4020 820 0 1 {name=l283 lab=second_slave}
C {lab_pin.sym} 4020 850 0 1 {name=l284 lab=vdd}
T {2 fins lvt: as the N device} 4070 840 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 1000 0 0 {name=N72 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3980 1000 0 0 {name=l285 lab=second_slave}
C {lab_pin.sym} 4020 1030 0 1 {name=l286 lab=rst_sync}
C {lab_pin.sym} 4020 970 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 4020 1000 0 1 {name=l288 lab=vdd}
T {2 fins lvt: fast release} 4070 990 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 1100 0 0 {name=N73 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3980 1100 0 0 {name=l289 lab=second_slave}
C {lab_pin.sym} 4020 1070 0 1 {name=l290 lab=rst_sync}
C {lab_pin.sym} 4020 1130 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 4020 1100 0 1 {name=l292 lab=vss}
T {2 fins lvt: as the P device} 4070 1090 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 1250 0 0 {name=N74 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3980 1250 0 0 {name=l293 lab=rst_sync}
C {lab_pin.sym} 4020 1280 0 1 {name=l294 lab=second_hold_slave}
C {lab_pin.sym} 4020 1220 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 4020 1250 0 1 {name=l296 lab=vdd}
T {1 fin rvt: keeper, minimum} 4070 1240 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 1350 0 0 {name=N75 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3980 1350 0 0 {name=l297 lab=rst_sync}
C {lab_pin.sym} 4020 1320 0 1 {name=l298 lab=second_hold_slave}
C {lab_pin.sym} 4020 1380 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 4020 1350 0 1 {name=l300 lab=vss}
T {1 fin rvt: keeper, minimum} 4070 1340 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 1500 0 0 {name=N76 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3980 1500 0 0 {name=l301 lab=clock}
C {lab_pin.sym} 4020 1470 0 1 {name=l302 lab=second_hold_slave}
C {lab_pin.sym} 4020 1530 0 1 {name=l303 lab=second_slave}
C {lab_pin.sym} 4020 1500 0 1 {name=l304 lab=vss}
T {1 fin rvt: keeper gate, minimum} 4070 1490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4000 1600 0 0 {name=N77 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3980 1600 0 0 {name=l305 lab=clock_bar}
C {lab_pin.sym} 4020 1630 0 1 {name=l306 lab=second_hold_slave}
C {lab_pin.sym} 4020 1570 0 1 {name=l307 lab=second_slave}
C {lab_pin.sym} 4020 1600 0 1 {name=l308 lab=vdd}
T {1 fin rvt: keeper gate, minimum} 4070 1590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4000 1750 0 0 {name=N78 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3980 1750 0 0 {name=l309 lab=rst}
C {lab_pin.sym} 4020 1720 0 1 {name=l310 lab=second_slave}
C {lab_pin.sym} 4020 1780 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 4020 1750 0 1 {name=l312 lab=vss}
T {2 fins rvt: sets the flop without waiting for the clock} 4070 1740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3000 2000 0 0 {name=N79 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2980 2000 0 0 {name=l313 lab=rst}
C {lab_pin.sym} 3020 2030 0 1 {name=l314 lab=request_bar}
C {lab_pin.sym} 3020 1970 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 3020 2000 0 1 {name=l316 lab=vdd}
T {1 fin lvt: static request, minimum} 3070 1990 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3000 2100 0 0 {name=N80 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2980 2100 0 0 {name=l317 lab=rst}
C {lab_pin.sym} 3020 2070 0 1 {name=l318 lab=request_bar}
C {lab_pin.sym} 3020 2130 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 3020 2100 0 1 {name=l320 lab=vss}
T {1 fin lvt: as the P device} 3070 2090 0 0 0.15 0.15 {}
T {Wire loads} 0 2300 0 0 0.3 0.3 {}
C {symbols/wire.sym} 100 2380 0 0 {name=CW1}
C {lab_pin.sym} 100 2380 0 0 {name=l321 lab=clock_early}
C {symbols/wire.sym} 300 2380 0 0 {name=CW2}
C {lab_pin.sym} 300 2380 0 0 {name=l322 lab=clock}
C {symbols/wire.sym} 500 2380 0 0 {name=CW3}
C {lab_pin.sym} 500 2380 0 0 {name=l323 lab=clock_late}
C {symbols/wire.sym} 700 2380 0 0 {name=CW4}
C {lab_pin.sym} 700 2380 0 0 {name=l324 lab=clock_bar}
C {symbols/wire.sym} 900 2380 0 0 {name=CW5}
C {lab_pin.sym} 900 2380 0 0 {name=l325 lab=p0}
C {symbols/wire.sym} 1100 2380 0 0 {name=CW6}
C {lab_pin.sym} 1100 2380 0 0 {name=l326 lab=p1}
C {symbols/wire.sym} 1300 2380 0 0 {name=CW7}
C {lab_pin.sym} 1300 2380 0 0 {name=l327 lab=p2}
C {symbols/wire.sym} 1500 2380 0 0 {name=CW8}
C {lab_pin.sym} 1500 2380 0 0 {name=l328 lab=p3}
C {symbols/wire.sym} 1700 2380 0 0 {name=CW9}
C {lab_pin.sym} 1700 2380 0 0 {name=l329 lab=rst_sync}
C {symbols/wire.sym} 1900 2380 0 0 {name=CW10}
C {lab_pin.sym} 1900 2380 0 0 {name=l330 lab=slave_true}
C {symbols/wire.sym} 2100 2380 0 0 {name=CW11}
C {lab_pin.sym} 2100 2380 0 0 {name=l331 lab=slave_comp}
C {symbols/wire.sym} 2300 2380 0 0 {name=CW12}
C {lab_pin.sym} 2300 2380 0 0 {name=l332 lab=master_true}
C {symbols/wire.sym} 2500 2380 0 0 {name=CW13}
C {lab_pin.sym} 2500 2380 0 0 {name=l333 lab=master_comp}
C {symbols/wire.sym} 100 2500 0 0 {name=CW14}
C {lab_pin.sym} 100 2500 0 0 {name=l334 lab=reset_bar}
C {symbols/wire.sym} 300 2500 0 0 {name=CW15}
C {lab_pin.sym} 300 2500 0 0 {name=l335 lab=request_bar}
C {symbols/wire.sym} 500 2500 0 0 {name=CW16}
C {lab_pin.sym} 500 2500 0 0 {name=l336 lab=first_out}
C {symbols/wire.sym} 700 2500 0 0 {name=CW17}
C {lab_pin.sym} 700 2500 0 0 {name=l337 lab=first_master}
C {symbols/wire.sym} 900 2500 0 0 {name=CW18}
C {lab_pin.sym} 900 2500 0 0 {name=l338 lab=first_master_bar}
C {symbols/wire.sym} 1100 2500 0 0 {name=CW19}
C {lab_pin.sym} 1100 2500 0 0 {name=l339 lab=first_slave}
C {symbols/wire.sym} 1300 2500 0 0 {name=CW20}
C {lab_pin.sym} 1300 2500 0 0 {name=l340 lab=first_hold_master}
C {symbols/wire.sym} 1500 2500 0 0 {name=CW21}
C {lab_pin.sym} 1500 2500 0 0 {name=l341 lab=first_hold_slave}
C {symbols/wire.sym} 1700 2500 0 0 {name=CW22}
C {lab_pin.sym} 1700 2500 0 0 {name=l342 lab=second_master}
C {symbols/wire.sym} 1900 2500 0 0 {name=CW23}
C {lab_pin.sym} 1900 2500 0 0 {name=l343 lab=second_master_bar}
C {symbols/wire.sym} 2100 2500 0 0 {name=CW24}
C {lab_pin.sym} 2100 2500 0 0 {name=l344 lab=second_slave}
C {symbols/wire.sym} 2300 2500 0 0 {name=CW25}
C {lab_pin.sym} 2300 2500 0 0 {name=l345 lab=second_hold_master}
C {symbols/wire.sym} 2500 2500 0 0 {name=CW26}
C {lab_pin.sym} 2500 2500 0 0 {name=l346 lab=second_hold_slave}
