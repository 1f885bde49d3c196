v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {opin.sym} -600 -260 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=single_a}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=single_b}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=double}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=quad}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=vss}
T {Delay stages} 0 -480 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 -350 0 0 {name=N1 model=pmos_slvt nfin=7}
C {lab_pin.sym} -20 -350 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -320 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vdd}
T {7 fins slvt: with the 5-fin N device the trip point sits at mid supply at every corner, so loaded edges keep the duty} 70 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 -250 0 0 {name=N2 model=nmos_slvt nfin=5}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {5 fins slvt: sets the unit near 1 ps at ff, and slvt keeps the ss to ff ratio low} 70 -260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 -350 0 0 {name=N3 model=pmos_slvt nfin=7}
C {lab_pin.sym} 980 -350 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 1020 -320 0 1 {name=l10 lab=out}
C {lab_pin.sym} 1020 -380 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 -350 0 1 {name=l12 lab=vdd}
T {7 fins slvt: same as the first stage} 1070 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 -250 0 0 {name=N4 model=nmos_slvt nfin=5}
C {lab_pin.sym} 980 -250 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1020 -280 0 1 {name=l14 lab=out}
C {lab_pin.sym} 1020 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l16 lab=vss}
T {5 fins slvt: same as the first stage} 1070 -260 0 0 0.15 0.15 {}
T {Control inverters} 2000 -480 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 2000 -350 0 0 {name=N5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1980 -350 0 0 {name=l17 lab=single_a}
C {lab_pin.sym} 2020 -320 0 1 {name=l18 lab=single_a_bar}
C {lab_pin.sym} 2020 -380 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 -350 0 1 {name=l20 lab=vdd}
T {2 fins lvt: holds the PMOS switch gates against the clock's coupling, and follows a code step in 10 ps} 2070 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2000 -250 0 0 {name=N6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1980 -250 0 0 {name=l21 lab=single_a}
C {lab_pin.sym} 2020 -280 0 1 {name=l22 lab=single_a_bar}
C {lab_pin.sym} 2020 -220 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 -250 0 1 {name=l24 lab=vss}
T {2 fins lvt: as the P device} 2070 -260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2900 -350 0 0 {name=N7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2880 -350 0 0 {name=l25 lab=single_b}
C {lab_pin.sym} 2920 -320 0 1 {name=l26 lab=single_b_bar}
C {lab_pin.sym} 2920 -380 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2920 -350 0 1 {name=l28 lab=vdd}
T {2 fins lvt: holds the PMOS switch gates against the clock's coupling, and follows a code step in 10 ps} 2970 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2900 -250 0 0 {name=N8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2880 -250 0 0 {name=l29 lab=single_b}
C {lab_pin.sym} 2920 -280 0 1 {name=l30 lab=single_b_bar}
C {lab_pin.sym} 2920 -220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2920 -250 0 1 {name=l32 lab=vss}
T {2 fins lvt: as the P device} 2970 -260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 3800 -350 0 0 {name=N9 model=pmos_lvt nfin=2}
C {lab_pin.sym} 3780 -350 0 0 {name=l33 lab=double}
C {lab_pin.sym} 3820 -320 0 1 {name=l34 lab=double_bar}
C {lab_pin.sym} 3820 -380 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 3820 -350 0 1 {name=l36 lab=vdd}
T {2 fins lvt: holds the PMOS switch gates against the clock's coupling, and follows a code step in 10 ps} 3870 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 3800 -250 0 0 {name=N10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3780 -250 0 0 {name=l37 lab=double}
C {lab_pin.sym} 3820 -280 0 1 {name=l38 lab=double_bar}
C {lab_pin.sym} 3820 -220 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3820 -250 0 1 {name=l40 lab=vss}
T {2 fins lvt: as the P device} 3870 -260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 4700 -350 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 4680 -350 0 0 {name=l41 lab=quad}
C {lab_pin.sym} 4720 -320 0 1 {name=l42 lab=quad_bar}
C {lab_pin.sym} 4720 -380 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 4720 -350 0 1 {name=l44 lab=vdd}
T {2 fins lvt: holds the PMOS switch gates against the clock's coupling, and follows a code step in 10 ps} 4770 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 4700 -250 0 0 {name=N12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4680 -250 0 0 {name=l45 lab=quad}
C {lab_pin.sym} 4720 -280 0 1 {name=l46 lab=quad_bar}
C {lab_pin.sym} 4720 -220 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 4720 -250 0 1 {name=l48 lab=vss}
T {2 fins lvt: as the P device} 4770 -260 0 0 0.15 0.15 {}
T {Switched loads, one half on each stage output} 0 -80 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 50 0 0 {name=N13 model=nmos_slvt nfin=1}
C {lab_pin.sym} -20 50 0 0 {name=l49 lab=single_a}
C {lab_pin.sym} 20 20 0 1 {name=l50 lab=mid}
C {lab_pin.sym} 20 80 0 1 {name=l51 lab=mid_single_a}
C {lab_pin.sym} 20 50 0 1 {name=l52 lab=vss}
T {1 fin slvt: one unit over the two halves} 70 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 150 0 0 {name=N14 model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 150 0 0 {name=l53 lab=single_a_bar}
C {lab_pin.sym} 20 180 0 1 {name=l54 lab=mid}
C {lab_pin.sym} 20 120 0 1 {name=l55 lab=mid_single_a}
C {lab_pin.sym} 20 150 0 1 {name=l56 lab=vdd}
T {1 fin slvt: one unit over the two halves} 70 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 300 0 0 {name=N15 model=pmos_rvt nfin=1}
C {lab_pin.sym} -20 300 0 0 {name=l57 lab=single_a}
C {lab_pin.sym} 20 330 0 1 {name=l58 lab=mid_single_a}
C {lab_pin.sym} 20 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l60 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 70 290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 50 0 0 {name=N16 model=nmos_slvt nfin=1}
C {lab_pin.sym} 880 50 0 0 {name=l61 lab=single_b}
C {lab_pin.sym} 920 20 0 1 {name=l62 lab=mid}
C {lab_pin.sym} 920 80 0 1 {name=l63 lab=mid_single_b}
C {lab_pin.sym} 920 50 0 1 {name=l64 lab=vss}
T {1 fin slvt: one unit over the two halves} 970 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 150 0 0 {name=N17 model=pmos_slvt nfin=1}
C {lab_pin.sym} 880 150 0 0 {name=l65 lab=single_b_bar}
C {lab_pin.sym} 920 180 0 1 {name=l66 lab=mid}
C {lab_pin.sym} 920 120 0 1 {name=l67 lab=mid_single_b}
C {lab_pin.sym} 920 150 0 1 {name=l68 lab=vdd}
T {1 fin slvt: one unit over the two halves} 970 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 300 0 0 {name=N18 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 300 0 0 {name=l69 lab=single_b}
C {lab_pin.sym} 920 330 0 1 {name=l70 lab=mid_single_b}
C {lab_pin.sym} 920 270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l72 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 970 290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1800 50 0 0 {name=N19 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1780 50 0 0 {name=l73 lab=double}
C {lab_pin.sym} 1820 20 0 1 {name=l74 lab=mid}
C {lab_pin.sym} 1820 80 0 1 {name=l75 lab=mid_double}
C {lab_pin.sym} 1820 50 0 1 {name=l76 lab=vss}
T {3 fins slvt: two units, since the fixed wire load makes the load grow slower than the fins} 1870 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 150 0 0 {name=N20 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1780 150 0 0 {name=l77 lab=double_bar}
C {lab_pin.sym} 1820 180 0 1 {name=l78 lab=mid}
C {lab_pin.sym} 1820 120 0 1 {name=l79 lab=mid_double}
C {lab_pin.sym} 1820 150 0 1 {name=l80 lab=vdd}
T {3 fins slvt: two units, since the fixed wire load makes the load grow slower than the fins} 1870 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 300 0 0 {name=N21 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1780 300 0 0 {name=l81 lab=double}
C {lab_pin.sym} 1820 330 0 1 {name=l82 lab=mid_double}
C {lab_pin.sym} 1820 270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 300 0 1 {name=l84 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 1870 290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 50 0 0 {name=N22 model=nmos_slvt nfin=9}
C {lab_pin.sym} 2680 50 0 0 {name=l85 lab=quad}
C {lab_pin.sym} 2720 20 0 1 {name=l86 lab=mid}
C {lab_pin.sym} 2720 80 0 1 {name=l87 lab=mid_quad}
C {lab_pin.sym} 2720 50 0 1 {name=l88 lab=vss}
T {9 fins slvt: four units, and not under three units plus one at ss, where the step limit binds} 2770 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2700 150 0 0 {name=N23 model=pmos_slvt nfin=9}
C {lab_pin.sym} 2680 150 0 0 {name=l89 lab=quad_bar}
C {lab_pin.sym} 2720 180 0 1 {name=l90 lab=mid}
C {lab_pin.sym} 2720 120 0 1 {name=l91 lab=mid_quad}
C {lab_pin.sym} 2720 150 0 1 {name=l92 lab=vdd}
T {9 fins slvt: four units, and not under three units plus one at ss, where the step limit binds} 2770 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2700 300 0 0 {name=N24 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2680 300 0 0 {name=l93 lab=quad}
C {lab_pin.sym} 2720 330 0 1 {name=l94 lab=mid_quad}
C {lab_pin.sym} 2720 270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2720 300 0 1 {name=l96 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 2770 290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 500 0 0 {name=N25 model=nmos_slvt nfin=1}
C {lab_pin.sym} -20 500 0 0 {name=l97 lab=single_a}
C {lab_pin.sym} 20 470 0 1 {name=l98 lab=out}
C {lab_pin.sym} 20 530 0 1 {name=l99 lab=out_single_a}
C {lab_pin.sym} 20 500 0 1 {name=l100 lab=vss}
T {1 fin slvt: one unit over the two halves} 70 490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N26 model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 600 0 0 {name=l101 lab=single_a_bar}
C {lab_pin.sym} 20 630 0 1 {name=l102 lab=out}
C {lab_pin.sym} 20 570 0 1 {name=l103 lab=out_single_a}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=vdd}
T {1 fin slvt: one unit over the two halves} 70 590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 750 0 0 {name=N27 model=pmos_rvt nfin=1}
C {lab_pin.sym} -20 750 0 0 {name=l105 lab=single_a}
C {lab_pin.sym} 20 780 0 1 {name=l106 lab=out_single_a}
C {lab_pin.sym} 20 720 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l108 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 70 740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 500 0 0 {name=N28 model=nmos_slvt nfin=1}
C {lab_pin.sym} 880 500 0 0 {name=l109 lab=single_b}
C {lab_pin.sym} 920 470 0 1 {name=l110 lab=out}
C {lab_pin.sym} 920 530 0 1 {name=l111 lab=out_single_b}
C {lab_pin.sym} 920 500 0 1 {name=l112 lab=vss}
T {1 fin slvt: one unit over the two halves} 970 490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 600 0 0 {name=N29 model=pmos_slvt nfin=1}
C {lab_pin.sym} 880 600 0 0 {name=l113 lab=single_b_bar}
C {lab_pin.sym} 920 630 0 1 {name=l114 lab=out}
C {lab_pin.sym} 920 570 0 1 {name=l115 lab=out_single_b}
C {lab_pin.sym} 920 600 0 1 {name=l116 lab=vdd}
T {1 fin slvt: one unit over the two halves} 970 590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 750 0 0 {name=N30 model=pmos_rvt nfin=1}
C {lab_pin.sym} 880 750 0 0 {name=l117 lab=single_b}
C {lab_pin.sym} 920 780 0 1 {name=l118 lab=out_single_b}
C {lab_pin.sym} 920 720 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 920 750 0 1 {name=l120 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 970 740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1800 500 0 0 {name=N31 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1780 500 0 0 {name=l121 lab=double}
C {lab_pin.sym} 1820 470 0 1 {name=l122 lab=out}
C {lab_pin.sym} 1820 530 0 1 {name=l123 lab=out_double}
C {lab_pin.sym} 1820 500 0 1 {name=l124 lab=vss}
T {3 fins slvt: two units, since the fixed wire load makes the load grow slower than the fins} 1870 490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 600 0 0 {name=N32 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1780 600 0 0 {name=l125 lab=double_bar}
C {lab_pin.sym} 1820 630 0 1 {name=l126 lab=out}
C {lab_pin.sym} 1820 570 0 1 {name=l127 lab=out_double}
C {lab_pin.sym} 1820 600 0 1 {name=l128 lab=vdd}
T {3 fins slvt: two units, since the fixed wire load makes the load grow slower than the fins} 1870 590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 750 0 0 {name=N33 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1780 750 0 0 {name=l129 lab=double}
C {lab_pin.sym} 1820 780 0 1 {name=l130 lab=out_double}
C {lab_pin.sym} 1820 720 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 750 0 1 {name=l132 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 1870 740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 500 0 0 {name=N34 model=nmos_slvt nfin=9}
C {lab_pin.sym} 2680 500 0 0 {name=l133 lab=quad}
C {lab_pin.sym} 2720 470 0 1 {name=l134 lab=out}
C {lab_pin.sym} 2720 530 0 1 {name=l135 lab=out_quad}
C {lab_pin.sym} 2720 500 0 1 {name=l136 lab=vss}
T {9 fins slvt: four units, and not under three units plus one at ss, where the step limit binds} 2770 490 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2700 600 0 0 {name=N35 model=pmos_slvt nfin=9}
C {lab_pin.sym} 2680 600 0 0 {name=l137 lab=quad_bar}
C {lab_pin.sym} 2720 630 0 1 {name=l138 lab=out}
C {lab_pin.sym} 2720 570 0 1 {name=l139 lab=out_quad}
C {lab_pin.sym} 2720 600 0 1 {name=l140 lab=vdd}
T {9 fins slvt: four units, and not under three units plus one at ss, where the step limit binds} 2770 590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2700 750 0 0 {name=N36 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2680 750 0 0 {name=l141 lab=quad}
C {lab_pin.sym} 2720 780 0 1 {name=l142 lab=out_quad}
C {lab_pin.sym} 2720 720 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2720 750 0 1 {name=l144 lab=vdd}
T {1 fin rvt: minimum, holds the idle load at vdd so it never floats} 2770 740 0 0 0.15 0.15 {}
T {Wire loads} 0 1020 0 0 0.3 0.3 {}
C {symbols/wire.sym} 100 1100 0 0 {name=CW1}
C {lab_pin.sym} 100 1100 0 0 {name=l145 lab=mid}
C {symbols/wire.sym} 350 1100 0 0 {name=CW2}
C {lab_pin.sym} 350 1100 0 0 {name=l146 lab=out}
C {symbols/wire.sym} 600 1100 0 0 {name=CW3}
C {lab_pin.sym} 600 1100 0 0 {name=l147 lab=single_a_bar}
C {symbols/wire.sym} 850 1100 0 0 {name=CW4}
C {lab_pin.sym} 850 1100 0 0 {name=l148 lab=single_b_bar}
C {symbols/wire.sym} 1100 1100 0 0 {name=CW5}
C {lab_pin.sym} 1100 1100 0 0 {name=l149 lab=double_bar}
C {symbols/wire.sym} 1350 1100 0 0 {name=CW6}
C {lab_pin.sym} 1350 1100 0 0 {name=l150 lab=quad_bar}
C {symbols/wire.sym} 1600 1100 0 0 {name=CW7}
C {lab_pin.sym} 1600 1100 0 0 {name=l151 lab=mid_single_a}
C {symbols/wire.sym} 1850 1100 0 0 {name=CW8}
C {lab_pin.sym} 1850 1100 0 0 {name=l152 lab=mid_single_b}
C {symbols/wire.sym} 2100 1100 0 0 {name=CW9}
C {lab_pin.sym} 2100 1100 0 0 {name=l153 lab=mid_double}
C {symbols/wire.sym} 2350 1100 0 0 {name=CW10}
C {lab_pin.sym} 2350 1100 0 0 {name=l154 lab=mid_quad}
C {symbols/wire.sym} 2600 1100 0 0 {name=CW11}
C {lab_pin.sym} 2600 1100 0 0 {name=l155 lab=out_single_a}
C {symbols/wire.sym} 2850 1100 0 0 {name=CW12}
C {lab_pin.sym} 2850 1100 0 0 {name=l156 lab=out_single_b}
C {symbols/wire.sym} 3100 1100 0 0 {name=CW13}
C {lab_pin.sym} 3100 1100 0 0 {name=l157 lab=out_double}
C {symbols/wire.sym} 3350 1100 0 0 {name=CW14}
C {lab_pin.sym} 3350 1100 0 0 {name=l158 lab=out_quad}
