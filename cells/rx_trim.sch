v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset trim of one integrator} -420 -220 0 0 0.4 0.4 {}
T {Each magnitude bit switches on a source into one drain and a sink from the other, and the side bit} -420 -170 0 0 0.2 0.2 {}
T {chooses the drains: the source into drain_a and the sink on drain_b while trim5 is low, the other way} -420 -150 0 0 0.2 0.2 {}
T {while it is high. A clear bit draws nothing, so codes 0 and 32 are the same untrimmed state and the} -420 -130 0 0 0.2 0.2 {}
T {two sides meet there whatever the units' mismatch. Every unit sits on a drain with its gate at a trim} -420 -110 0 0 0.2 0.2 {}
T {bias and is switched in its source by one head or foot, which a gate on the bit and the side drives,} -420 -90 0 0 0.2 0.2 {}
T {so no switched node moves with the drains and each bit's share of charge is in proportion to its} -420 -70 0 0 0.2 0.2 {}
T {current. A source that is off has its source node clamped to ground, the same on both drains whatever} -420 -50 0 0 0.2 0.2 {}
T {the side bit, so it stops within the window, where a floating node of bit 4 drained into its drain} -420 -30 0 0 0.2 0.2 {}
T {for several windows. A sink's node is not clamped, because a sink with its source held high conducts} -420 -10 0 0 0.2 0.2 {}
T {backward into a drain that starts the window at 0 V. Bits 0 and 1 run on the fine lines, the rest at four times} -420 10 0 0 0.2 0.2 {}
T {the current a fin on the coarse lines. The code is the side in trim5 and the magnitude in trim4 to} -420 30 0 0 0.2 0.2 {}
T {trim0: plus or minus magnitude steps.} -420 50 0 0 0.2 0.2 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=trim0}
C {ipin.sym} -400 80 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 120 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 160 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 200 0 0 {name=p5 lab=trim4}
C {ipin.sym} -400 240 0 0 {name=p6 lab=trim5}
C {ipin.sym} -400 280 0 0 {name=p7 lab=trim_p_fine}
C {ipin.sym} -400 320 0 0 {name=p8 lab=trim_n_fine}
C {ipin.sym} -400 360 0 0 {name=p9 lab=trim_p_coarse}
C {ipin.sym} -400 400 0 0 {name=p10 lab=trim_n_coarse}
C {iopin.sym} -400 440 0 0 {name=p11 lab=drain_a}
C {iopin.sym} -400 480 0 0 {name=p12 lab=drain_b}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
T {side} 0 0 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 100 0 0 {name=Nsign_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=sign_bar}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=trim5}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {1 fin: static select} 40 150 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 100 0 0 {name=Nsign_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l6 lab=trim5}
C {lab_pin.sym} 560 70 0 1 {name=l7 lab=sign_bar}
C {lab_pin.sym} 560 100 0 1 {name=l8 lab=vss}
T {1 fin: static select} 480 150 0 0 0.15 0.15 {}
T {bit 0, weight 1} 0 360 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 460 0 0 {name=Ndecode0_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 490 0 1 {name=l9 lab=select0_a_bar}
C {lab_pin.sym} 80 460 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 460 0 1 {name=l12 lab=vdd}
T {1 fin: static select} 40 510 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 460 0 0 {name=Ndecode0_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 490 0 1 {name=l13 lab=select0_a_bar}
C {lab_pin.sym} 520 460 0 0 {name=l14 lab=sign_bar}
C {lab_pin.sym} 560 430 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 560 460 0 1 {name=l16 lab=vdd}
T {1 fin: static select} 480 510 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 460 0 0 {name=Ndecode0_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 490 0 1 {name=l17 lab=decode0_a}
C {lab_pin.sym} 960 460 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 1000 430 0 1 {name=l19 lab=select0_a_bar}
C {lab_pin.sym} 1000 460 0 1 {name=l20 lab=vss}
T {1 fin: static select} 920 510 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 460 0 0 {name=Ndecode0_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 490 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1400 460 0 0 {name=l22 lab=sign_bar}
C {lab_pin.sym} 1440 430 0 1 {name=l23 lab=decode0_a}
C {lab_pin.sym} 1440 460 0 1 {name=l24 lab=vss}
T {1 fin: static select} 1360 510 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 460 0 0 {name=Nselect0_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 490 0 1 {name=l25 lab=select0_a}
C {lab_pin.sym} 1840 460 0 0 {name=l26 lab=select0_a_bar}
C {lab_pin.sym} 1880 430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1880 460 0 1 {name=l28 lab=vdd}
T {1 fin: static select} 1800 510 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 720 0 0 {name=Nselect0_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 750 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 80 720 0 0 {name=l30 lab=select0_a_bar}
C {lab_pin.sym} 120 690 0 1 {name=l31 lab=select0_a}
C {lab_pin.sym} 120 720 0 1 {name=l32 lab=vss}
T {1 fin: static select} 40 770 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 720 0 0 {name=Ndecode0_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 750 0 1 {name=l33 lab=select0_b_bar}
C {lab_pin.sym} 520 720 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 560 690 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 560 720 0 1 {name=l36 lab=vdd}
T {1 fin: static select} 480 770 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 720 0 0 {name=Ndecode0_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 750 0 1 {name=l37 lab=select0_b_bar}
C {lab_pin.sym} 960 720 0 0 {name=l38 lab=trim5}
C {lab_pin.sym} 1000 690 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1000 720 0 1 {name=l40 lab=vdd}
T {1 fin: static select} 920 770 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 720 0 0 {name=Ndecode0_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 750 0 1 {name=l41 lab=decode0_b}
C {lab_pin.sym} 1400 720 0 0 {name=l42 lab=trim0}
C {lab_pin.sym} 1440 690 0 1 {name=l43 lab=select0_b_bar}
C {lab_pin.sym} 1440 720 0 1 {name=l44 lab=vss}
T {1 fin: static select} 1360 770 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 720 0 0 {name=Ndecode0_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 750 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1840 720 0 0 {name=l46 lab=trim5}
C {lab_pin.sym} 1880 690 0 1 {name=l47 lab=decode0_b}
C {lab_pin.sym} 1880 720 0 1 {name=l48 lab=vss}
T {1 fin: static select} 1800 770 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 980 0 0 {name=Nselect0_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1010 0 1 {name=l49 lab=select0_b}
C {lab_pin.sym} 80 980 0 0 {name=l50 lab=select0_b_bar}
C {lab_pin.sym} 120 950 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 980 0 1 {name=l52 lab=vdd}
T {1 fin: static select} 40 1030 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 980 0 0 {name=Nselect0_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 1010 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 980 0 0 {name=l54 lab=select0_b_bar}
C {lab_pin.sym} 560 950 0 1 {name=l55 lab=select0_b}
C {lab_pin.sym} 560 980 0 1 {name=l56 lab=vss}
T {1 fin: static select} 480 1030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 980 0 0 {name=Nhead0_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 1010 0 1 {name=l57 lab=head0_a}
C {lab_pin.sym} 960 980 0 0 {name=l58 lab=select0_a_bar}
C {lab_pin.sym} 1000 950 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1000 980 0 1 {name=l60 lab=vdd}
T {2 fins: the same drop in every unit, side 0} 920 1030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 980 0 0 {name=Nsource0_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1440 1010 0 1 {name=l61 lab=drain_a}
C {lab_pin.sym} 1400 980 0 0 {name=l62 lab=trim_p_fine}
C {lab_pin.sym} 1440 950 0 1 {name=l63 lab=head0_a}
C {lab_pin.sym} 1440 980 0 1 {name=l64 lab=vdd}
T {2 fins fine: 1 fine fin of current, source on side 0} 1360 1030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 980 0 0 {name=Nhead0_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 1010 0 1 {name=l65 lab=head0_b}
C {lab_pin.sym} 1840 980 0 0 {name=l66 lab=select0_b_bar}
C {lab_pin.sym} 1880 950 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1880 980 0 1 {name=l68 lab=vdd}
T {2 fins: the same drop in every unit, side 1} 1800 1030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1240 0 0 {name=Nsource0_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 1270 0 1 {name=l69 lab=drain_b}
C {lab_pin.sym} 80 1240 0 0 {name=l70 lab=trim_p_fine}
C {lab_pin.sym} 120 1210 0 1 {name=l71 lab=head0_b}
C {lab_pin.sym} 120 1240 0 1 {name=l72 lab=vdd}
T {2 fins fine: 1 fine fin of current, source on side 1} 40 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1240 0 0 {name=Nclamp_head0_a model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 1270 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 520 1240 0 0 {name=l74 lab=select0_a_bar}
C {lab_pin.sym} 560 1210 0 1 {name=l75 lab=head0_a}
C {lab_pin.sym} 560 1240 0 1 {name=l76 lab=vss}
T {1 fin: cuts the unit off at once} 480 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1240 0 0 {name=Nclamp_head0_b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 960 1240 0 0 {name=l78 lab=select0_b_bar}
C {lab_pin.sym} 1000 1210 0 1 {name=l79 lab=head0_b}
C {lab_pin.sym} 1000 1240 0 1 {name=l80 lab=vss}
T {1 fin: cuts the unit off at once} 920 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1240 0 0 {name=Nfoot0_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 1270 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1400 1240 0 0 {name=l82 lab=select0_b}
C {lab_pin.sym} 1440 1210 0 1 {name=l83 lab=foot0_a}
C {lab_pin.sym} 1440 1240 0 1 {name=l84 lab=vss}
T {2 fins: the same drop in every unit, side 1} 1360 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1240 0 0 {name=Nsink0_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 1270 0 1 {name=l85 lab=foot0_a}
C {lab_pin.sym} 1840 1240 0 0 {name=l86 lab=trim_n_fine}
C {lab_pin.sym} 1880 1210 0 1 {name=l87 lab=drain_a}
C {lab_pin.sym} 1880 1240 0 1 {name=l88 lab=vss}
T {2 fins fine: 1 fine fin of current, sink on side 1} 1800 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1500 0 0 {name=Nfoot0_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 1530 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 80 1500 0 0 {name=l90 lab=select0_a}
C {lab_pin.sym} 120 1470 0 1 {name=l91 lab=foot0_b}
C {lab_pin.sym} 120 1500 0 1 {name=l92 lab=vss}
T {2 fins: the same drop in every unit, side 0} 40 1550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1500 0 0 {name=Nsink0_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 1530 0 1 {name=l93 lab=foot0_b}
C {lab_pin.sym} 520 1500 0 0 {name=l94 lab=trim_n_fine}
C {lab_pin.sym} 560 1470 0 1 {name=l95 lab=drain_b}
C {lab_pin.sym} 560 1500 0 1 {name=l96 lab=vss}
T {2 fins fine: 1 fine fin of current, sink on side 0} 480 1550 0 0 0.15 0.15 {}
T {bit 1, weight 2} 0 1760 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 1860 0 0 {name=Ndecode1_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1890 0 1 {name=l97 lab=select1_a_bar}
C {lab_pin.sym} 80 1860 0 0 {name=l98 lab=trim1}
C {lab_pin.sym} 120 1830 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 120 1860 0 1 {name=l100 lab=vdd}
T {1 fin: static select} 40 1910 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1860 0 0 {name=Ndecode1_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 1890 0 1 {name=l101 lab=select1_a_bar}
C {lab_pin.sym} 520 1860 0 0 {name=l102 lab=sign_bar}
C {lab_pin.sym} 560 1830 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 560 1860 0 1 {name=l104 lab=vdd}
T {1 fin: static select} 480 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1860 0 0 {name=Ndecode1_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 1890 0 1 {name=l105 lab=decode1_a}
C {lab_pin.sym} 960 1860 0 0 {name=l106 lab=trim1}
C {lab_pin.sym} 1000 1830 0 1 {name=l107 lab=select1_a_bar}
C {lab_pin.sym} 1000 1860 0 1 {name=l108 lab=vss}
T {1 fin: static select} 920 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1860 0 0 {name=Ndecode1_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 1890 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1400 1860 0 0 {name=l110 lab=sign_bar}
C {lab_pin.sym} 1440 1830 0 1 {name=l111 lab=decode1_a}
C {lab_pin.sym} 1440 1860 0 1 {name=l112 lab=vss}
T {1 fin: static select} 1360 1910 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1860 0 0 {name=Nselect1_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 1890 0 1 {name=l113 lab=select1_a}
C {lab_pin.sym} 1840 1860 0 0 {name=l114 lab=select1_a_bar}
C {lab_pin.sym} 1880 1830 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1880 1860 0 1 {name=l116 lab=vdd}
T {1 fin: static select} 1800 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 2120 0 0 {name=Nselect1_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 2150 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 80 2120 0 0 {name=l118 lab=select1_a_bar}
C {lab_pin.sym} 120 2090 0 1 {name=l119 lab=select1_a}
C {lab_pin.sym} 120 2120 0 1 {name=l120 lab=vss}
T {1 fin: static select} 40 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2120 0 0 {name=Ndecode1_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 2150 0 1 {name=l121 lab=select1_b_bar}
C {lab_pin.sym} 520 2120 0 0 {name=l122 lab=trim1}
C {lab_pin.sym} 560 2090 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 560 2120 0 1 {name=l124 lab=vdd}
T {1 fin: static select} 480 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2120 0 0 {name=Ndecode1_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 2150 0 1 {name=l125 lab=select1_b_bar}
C {lab_pin.sym} 960 2120 0 0 {name=l126 lab=trim5}
C {lab_pin.sym} 1000 2090 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1000 2120 0 1 {name=l128 lab=vdd}
T {1 fin: static select} 920 2170 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2120 0 0 {name=Ndecode1_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 2150 0 1 {name=l129 lab=decode1_b}
C {lab_pin.sym} 1400 2120 0 0 {name=l130 lab=trim1}
C {lab_pin.sym} 1440 2090 0 1 {name=l131 lab=select1_b_bar}
C {lab_pin.sym} 1440 2120 0 1 {name=l132 lab=vss}
T {1 fin: static select} 1360 2170 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2120 0 0 {name=Ndecode1_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 2150 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1840 2120 0 0 {name=l134 lab=trim5}
C {lab_pin.sym} 1880 2090 0 1 {name=l135 lab=decode1_b}
C {lab_pin.sym} 1880 2120 0 1 {name=l136 lab=vss}
T {1 fin: static select} 1800 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2380 0 0 {name=Nselect1_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2410 0 1 {name=l137 lab=select1_b}
C {lab_pin.sym} 80 2380 0 0 {name=l138 lab=select1_b_bar}
C {lab_pin.sym} 120 2350 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 120 2380 0 1 {name=l140 lab=vdd}
T {1 fin: static select} 40 2430 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2380 0 0 {name=Nselect1_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2410 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 520 2380 0 0 {name=l142 lab=select1_b_bar}
C {lab_pin.sym} 560 2350 0 1 {name=l143 lab=select1_b}
C {lab_pin.sym} 560 2380 0 1 {name=l144 lab=vss}
T {1 fin: static select} 480 2430 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2380 0 0 {name=Nhead1_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 2410 0 1 {name=l145 lab=head1_a}
C {lab_pin.sym} 960 2380 0 0 {name=l146 lab=select1_a_bar}
C {lab_pin.sym} 1000 2350 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1000 2380 0 1 {name=l148 lab=vdd}
T {4 fins: the same drop in every unit, side 0} 920 2430 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2380 0 0 {name=Nsource1_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 2410 0 1 {name=l149 lab=drain_a}
C {lab_pin.sym} 1400 2380 0 0 {name=l150 lab=trim_p_fine}
C {lab_pin.sym} 1440 2350 0 1 {name=l151 lab=head1_a}
C {lab_pin.sym} 1440 2380 0 1 {name=l152 lab=vdd}
T {4 fins fine: 2 fine fins of current, source on side 0} 1360 2430 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2380 0 0 {name=Nhead1_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 1880 2410 0 1 {name=l153 lab=head1_b}
C {lab_pin.sym} 1840 2380 0 0 {name=l154 lab=select1_b_bar}
C {lab_pin.sym} 1880 2350 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1880 2380 0 1 {name=l156 lab=vdd}
T {4 fins: the same drop in every unit, side 1} 1800 2430 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2640 0 0 {name=Nsource1_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 2670 0 1 {name=l157 lab=drain_b}
C {lab_pin.sym} 80 2640 0 0 {name=l158 lab=trim_p_fine}
C {lab_pin.sym} 120 2610 0 1 {name=l159 lab=head1_b}
C {lab_pin.sym} 120 2640 0 1 {name=l160 lab=vdd}
T {4 fins fine: 2 fine fins of current, source on side 1} 40 2690 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2640 0 0 {name=Nclamp_head1_a model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2670 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 520 2640 0 0 {name=l162 lab=select1_a_bar}
C {lab_pin.sym} 560 2610 0 1 {name=l163 lab=head1_a}
C {lab_pin.sym} 560 2640 0 1 {name=l164 lab=vss}
T {1 fin: cuts the unit off at once} 480 2690 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2640 0 0 {name=Nclamp_head1_b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 2670 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 960 2640 0 0 {name=l166 lab=select1_b_bar}
C {lab_pin.sym} 1000 2610 0 1 {name=l167 lab=head1_b}
C {lab_pin.sym} 1000 2640 0 1 {name=l168 lab=vss}
T {1 fin: cuts the unit off at once} 920 2690 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2640 0 0 {name=Nfoot1_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1440 2670 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1400 2640 0 0 {name=l170 lab=select1_b}
C {lab_pin.sym} 1440 2610 0 1 {name=l171 lab=foot1_a}
C {lab_pin.sym} 1440 2640 0 1 {name=l172 lab=vss}
T {4 fins: the same drop in every unit, side 1} 1360 2690 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2640 0 0 {name=Nsink1_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 2670 0 1 {name=l173 lab=foot1_a}
C {lab_pin.sym} 1840 2640 0 0 {name=l174 lab=trim_n_fine}
C {lab_pin.sym} 1880 2610 0 1 {name=l175 lab=drain_a}
C {lab_pin.sym} 1880 2640 0 1 {name=l176 lab=vss}
T {4 fins fine: 2 fine fins of current, sink on side 1} 1800 2690 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 2900 0 0 {name=Nfoot1_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 2930 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 80 2900 0 0 {name=l178 lab=select1_a}
C {lab_pin.sym} 120 2870 0 1 {name=l179 lab=foot1_b}
C {lab_pin.sym} 120 2900 0 1 {name=l180 lab=vss}
T {4 fins: the same drop in every unit, side 0} 40 2950 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2900 0 0 {name=Nsink1_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 2930 0 1 {name=l181 lab=foot1_b}
C {lab_pin.sym} 520 2900 0 0 {name=l182 lab=trim_n_fine}
C {lab_pin.sym} 560 2870 0 1 {name=l183 lab=drain_b}
C {lab_pin.sym} 560 2900 0 1 {name=l184 lab=vss}
T {4 fins fine: 2 fine fins of current, sink on side 0} 480 2950 0 0 0.15 0.15 {}
T {bit 2, weight 4} 0 3160 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 3260 0 0 {name=Ndecode2_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 3290 0 1 {name=l185 lab=select2_a_bar}
C {lab_pin.sym} 80 3260 0 0 {name=l186 lab=trim2}
C {lab_pin.sym} 120 3230 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 120 3260 0 1 {name=l188 lab=vdd}
T {1 fin: static select} 40 3310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3260 0 0 {name=Ndecode2_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 3290 0 1 {name=l189 lab=select2_a_bar}
C {lab_pin.sym} 520 3260 0 0 {name=l190 lab=sign_bar}
C {lab_pin.sym} 560 3230 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 560 3260 0 1 {name=l192 lab=vdd}
T {1 fin: static select} 480 3310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3260 0 0 {name=Ndecode2_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 3290 0 1 {name=l193 lab=decode2_a}
C {lab_pin.sym} 960 3260 0 0 {name=l194 lab=trim2}
C {lab_pin.sym} 1000 3230 0 1 {name=l195 lab=select2_a_bar}
C {lab_pin.sym} 1000 3260 0 1 {name=l196 lab=vss}
T {1 fin: static select} 920 3310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3260 0 0 {name=Ndecode2_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 3290 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1400 3260 0 0 {name=l198 lab=sign_bar}
C {lab_pin.sym} 1440 3230 0 1 {name=l199 lab=decode2_a}
C {lab_pin.sym} 1440 3260 0 1 {name=l200 lab=vss}
T {1 fin: static select} 1360 3310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3260 0 0 {name=Nselect2_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 3290 0 1 {name=l201 lab=select2_a}
C {lab_pin.sym} 1840 3260 0 0 {name=l202 lab=select2_a_bar}
C {lab_pin.sym} 1880 3230 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1880 3260 0 1 {name=l204 lab=vdd}
T {1 fin: static select} 1800 3310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 3520 0 0 {name=Nselect2_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3550 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 80 3520 0 0 {name=l206 lab=select2_a_bar}
C {lab_pin.sym} 120 3490 0 1 {name=l207 lab=select2_a}
C {lab_pin.sym} 120 3520 0 1 {name=l208 lab=vss}
T {1 fin: static select} 40 3570 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3520 0 0 {name=Ndecode2_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 3550 0 1 {name=l209 lab=select2_b_bar}
C {lab_pin.sym} 520 3520 0 0 {name=l210 lab=trim2}
C {lab_pin.sym} 560 3490 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 560 3520 0 1 {name=l212 lab=vdd}
T {1 fin: static select} 480 3570 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3520 0 0 {name=Ndecode2_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 3550 0 1 {name=l213 lab=select2_b_bar}
C {lab_pin.sym} 960 3520 0 0 {name=l214 lab=trim5}
C {lab_pin.sym} 1000 3490 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1000 3520 0 1 {name=l216 lab=vdd}
T {1 fin: static select} 920 3570 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3520 0 0 {name=Ndecode2_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 3550 0 1 {name=l217 lab=decode2_b}
C {lab_pin.sym} 1400 3520 0 0 {name=l218 lab=trim2}
C {lab_pin.sym} 1440 3490 0 1 {name=l219 lab=select2_b_bar}
C {lab_pin.sym} 1440 3520 0 1 {name=l220 lab=vss}
T {1 fin: static select} 1360 3570 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 3520 0 0 {name=Ndecode2_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 3550 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1840 3520 0 0 {name=l222 lab=trim5}
C {lab_pin.sym} 1880 3490 0 1 {name=l223 lab=decode2_b}
C {lab_pin.sym} 1880 3520 0 1 {name=l224 lab=vss}
T {1 fin: static select} 1800 3570 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 3780 0 0 {name=Nselect2_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 3810 0 1 {name=l225 lab=select2_b}
C {lab_pin.sym} 80 3780 0 0 {name=l226 lab=select2_b_bar}
C {lab_pin.sym} 120 3750 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 120 3780 0 1 {name=l228 lab=vdd}
T {1 fin: static select} 40 3830 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3780 0 0 {name=Nselect2_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 3810 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 520 3780 0 0 {name=l230 lab=select2_b_bar}
C {lab_pin.sym} 560 3750 0 1 {name=l231 lab=select2_b}
C {lab_pin.sym} 560 3780 0 1 {name=l232 lab=vss}
T {1 fin: static select} 480 3830 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3780 0 0 {name=Nhead2_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 3810 0 1 {name=l233 lab=head2_a}
C {lab_pin.sym} 960 3780 0 0 {name=l234 lab=select2_a_bar}
C {lab_pin.sym} 1000 3750 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1000 3780 0 1 {name=l236 lab=vdd}
T {8 fins: the same drop in every unit, side 0} 920 3830 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 3780 0 0 {name=Nsource2_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1440 3810 0 1 {name=l237 lab=drain_a}
C {lab_pin.sym} 1400 3780 0 0 {name=l238 lab=trim_p_coarse}
C {lab_pin.sym} 1440 3750 0 1 {name=l239 lab=head2_a}
C {lab_pin.sym} 1440 3780 0 1 {name=l240 lab=vdd}
T {2 fins coarse: 4 fine fins of current, source on side 0} 1360 3830 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3780 0 0 {name=Nhead2_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 1880 3810 0 1 {name=l241 lab=head2_b}
C {lab_pin.sym} 1840 3780 0 0 {name=l242 lab=select2_b_bar}
C {lab_pin.sym} 1880 3750 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1880 3780 0 1 {name=l244 lab=vdd}
T {8 fins: the same drop in every unit, side 1} 1800 3830 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 4040 0 0 {name=Nsource2_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 4070 0 1 {name=l245 lab=drain_b}
C {lab_pin.sym} 80 4040 0 0 {name=l246 lab=trim_p_coarse}
C {lab_pin.sym} 120 4010 0 1 {name=l247 lab=head2_b}
C {lab_pin.sym} 120 4040 0 1 {name=l248 lab=vdd}
T {2 fins coarse: 4 fine fins of current, source on side 1} 40 4090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4040 0 0 {name=Nclamp_head2_a model=nmos_lvt nfin=2}
C {lab_pin.sym} 560 4070 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 520 4040 0 0 {name=l250 lab=select2_a_bar}
C {lab_pin.sym} 560 4010 0 1 {name=l251 lab=head2_a}
C {lab_pin.sym} 560 4040 0 1 {name=l252 lab=vss}
T {2 fins: cuts the unit off at once} 480 4090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 4040 0 0 {name=Nclamp_head2_b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1000 4070 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 960 4040 0 0 {name=l254 lab=select2_b_bar}
C {lab_pin.sym} 1000 4010 0 1 {name=l255 lab=head2_b}
C {lab_pin.sym} 1000 4040 0 1 {name=l256 lab=vss}
T {2 fins: cuts the unit off at once} 920 4090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4040 0 0 {name=Nfoot2_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 1440 4070 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1400 4040 0 0 {name=l258 lab=select2_b}
C {lab_pin.sym} 1440 4010 0 1 {name=l259 lab=foot2_a}
C {lab_pin.sym} 1440 4040 0 1 {name=l260 lab=vss}
T {8 fins: the same drop in every unit, side 1} 1360 4090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 4040 0 0 {name=Nsink2_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 4070 0 1 {name=l261 lab=foot2_a}
C {lab_pin.sym} 1840 4040 0 0 {name=l262 lab=trim_n_coarse}
C {lab_pin.sym} 1880 4010 0 1 {name=l263 lab=drain_a}
C {lab_pin.sym} 1880 4040 0 1 {name=l264 lab=vss}
T {2 fins coarse: 4 fine fins of current, sink on side 1} 1800 4090 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 4300 0 0 {name=Nfoot2_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 120 4330 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 80 4300 0 0 {name=l266 lab=select2_a}
C {lab_pin.sym} 120 4270 0 1 {name=l267 lab=foot2_b}
C {lab_pin.sym} 120 4300 0 1 {name=l268 lab=vss}
T {8 fins: the same drop in every unit, side 0} 40 4350 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4300 0 0 {name=Nsink2_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 4330 0 1 {name=l269 lab=foot2_b}
C {lab_pin.sym} 520 4300 0 0 {name=l270 lab=trim_n_coarse}
C {lab_pin.sym} 560 4270 0 1 {name=l271 lab=drain_b}
C {lab_pin.sym} 560 4300 0 1 {name=l272 lab=vss}
T {2 fins coarse: 4 fine fins of current, sink on side 0} 480 4350 0 0 0.15 0.15 {}
T {bit 3, weight 8} 0 4560 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 4660 0 0 {name=Ndecode3_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 4690 0 1 {name=l273 lab=select3_a_bar}
C {lab_pin.sym} 80 4660 0 0 {name=l274 lab=trim3}
C {lab_pin.sym} 120 4630 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 120 4660 0 1 {name=l276 lab=vdd}
T {1 fin: static select} 40 4710 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 4660 0 0 {name=Ndecode3_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 4690 0 1 {name=l277 lab=select3_a_bar}
C {lab_pin.sym} 520 4660 0 0 {name=l278 lab=sign_bar}
C {lab_pin.sym} 560 4630 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 560 4660 0 1 {name=l280 lab=vdd}
T {1 fin: static select} 480 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 4660 0 0 {name=Ndecode3_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 4690 0 1 {name=l281 lab=decode3_a}
C {lab_pin.sym} 960 4660 0 0 {name=l282 lab=trim3}
C {lab_pin.sym} 1000 4630 0 1 {name=l283 lab=select3_a_bar}
C {lab_pin.sym} 1000 4660 0 1 {name=l284 lab=vss}
T {1 fin: static select} 920 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4660 0 0 {name=Ndecode3_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 4690 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1400 4660 0 0 {name=l286 lab=sign_bar}
C {lab_pin.sym} 1440 4630 0 1 {name=l287 lab=decode3_a}
C {lab_pin.sym} 1440 4660 0 1 {name=l288 lab=vss}
T {1 fin: static select} 1360 4710 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 4660 0 0 {name=Nselect3_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 4690 0 1 {name=l289 lab=select3_a}
C {lab_pin.sym} 1840 4660 0 0 {name=l290 lab=select3_a_bar}
C {lab_pin.sym} 1880 4630 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1880 4660 0 1 {name=l292 lab=vdd}
T {1 fin: static select} 1800 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 4920 0 0 {name=Nselect3_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 4950 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 80 4920 0 0 {name=l294 lab=select3_a_bar}
C {lab_pin.sym} 120 4890 0 1 {name=l295 lab=select3_a}
C {lab_pin.sym} 120 4920 0 1 {name=l296 lab=vss}
T {1 fin: static select} 40 4970 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 4920 0 0 {name=Ndecode3_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 4950 0 1 {name=l297 lab=select3_b_bar}
C {lab_pin.sym} 520 4920 0 0 {name=l298 lab=trim3}
C {lab_pin.sym} 560 4890 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 560 4920 0 1 {name=l300 lab=vdd}
T {1 fin: static select} 480 4970 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 4920 0 0 {name=Ndecode3_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 4950 0 1 {name=l301 lab=select3_b_bar}
C {lab_pin.sym} 960 4920 0 0 {name=l302 lab=trim5}
C {lab_pin.sym} 1000 4890 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 1000 4920 0 1 {name=l304 lab=vdd}
T {1 fin: static select} 920 4970 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4920 0 0 {name=Ndecode3_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 4950 0 1 {name=l305 lab=decode3_b}
C {lab_pin.sym} 1400 4920 0 0 {name=l306 lab=trim3}
C {lab_pin.sym} 1440 4890 0 1 {name=l307 lab=select3_b_bar}
C {lab_pin.sym} 1440 4920 0 1 {name=l308 lab=vss}
T {1 fin: static select} 1360 4970 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 4920 0 0 {name=Ndecode3_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 4950 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1840 4920 0 0 {name=l310 lab=trim5}
C {lab_pin.sym} 1880 4890 0 1 {name=l311 lab=decode3_b}
C {lab_pin.sym} 1880 4920 0 1 {name=l312 lab=vss}
T {1 fin: static select} 1800 4970 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 5180 0 0 {name=Nselect3_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 5210 0 1 {name=l313 lab=select3_b}
C {lab_pin.sym} 80 5180 0 0 {name=l314 lab=select3_b_bar}
C {lab_pin.sym} 120 5150 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 120 5180 0 1 {name=l316 lab=vdd}
T {1 fin: static select} 40 5230 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 5180 0 0 {name=Nselect3_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 5210 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 520 5180 0 0 {name=l318 lab=select3_b_bar}
C {lab_pin.sym} 560 5150 0 1 {name=l319 lab=select3_b}
C {lab_pin.sym} 560 5180 0 1 {name=l320 lab=vss}
T {1 fin: static select} 480 5230 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 5180 0 0 {name=Nhead3_a model=pmos_slvt nfin=16}
C {lab_pin.sym} 1000 5210 0 1 {name=l321 lab=head3_a}
C {lab_pin.sym} 960 5180 0 0 {name=l322 lab=select3_a_bar}
C {lab_pin.sym} 1000 5150 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1000 5180 0 1 {name=l324 lab=vdd}
T {16 fins: the same drop in every unit, side 0} 920 5230 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 5180 0 0 {name=Nsource3_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 5210 0 1 {name=l325 lab=drain_a}
C {lab_pin.sym} 1400 5180 0 0 {name=l326 lab=trim_p_coarse}
C {lab_pin.sym} 1440 5150 0 1 {name=l327 lab=head3_a}
C {lab_pin.sym} 1440 5180 0 1 {name=l328 lab=vdd}
T {4 fins coarse: 8 fine fins of current, source on side 0} 1360 5230 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 5180 0 0 {name=Nhead3_b model=pmos_slvt nfin=16}
C {lab_pin.sym} 1880 5210 0 1 {name=l329 lab=head3_b}
C {lab_pin.sym} 1840 5180 0 0 {name=l330 lab=select3_b_bar}
C {lab_pin.sym} 1880 5150 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1880 5180 0 1 {name=l332 lab=vdd}
T {16 fins: the same drop in every unit, side 1} 1800 5230 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 5440 0 0 {name=Nsource3_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 5470 0 1 {name=l333 lab=drain_b}
C {lab_pin.sym} 80 5440 0 0 {name=l334 lab=trim_p_coarse}
C {lab_pin.sym} 120 5410 0 1 {name=l335 lab=head3_b}
C {lab_pin.sym} 120 5440 0 1 {name=l336 lab=vdd}
T {4 fins coarse: 8 fine fins of current, source on side 1} 40 5490 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 5440 0 0 {name=Nclamp_head3_a model=nmos_lvt nfin=4}
C {lab_pin.sym} 560 5470 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 520 5440 0 0 {name=l338 lab=select3_a_bar}
C {lab_pin.sym} 560 5410 0 1 {name=l339 lab=head3_a}
C {lab_pin.sym} 560 5440 0 1 {name=l340 lab=vss}
T {4 fins: cuts the unit off at once} 480 5490 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 5440 0 0 {name=Nclamp_head3_b model=nmos_lvt nfin=4}
C {lab_pin.sym} 1000 5470 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 960 5440 0 0 {name=l342 lab=select3_b_bar}
C {lab_pin.sym} 1000 5410 0 1 {name=l343 lab=head3_b}
C {lab_pin.sym} 1000 5440 0 1 {name=l344 lab=vss}
T {4 fins: cuts the unit off at once} 920 5490 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 5440 0 0 {name=Nfoot3_a model=nmos_slvt nfin=16}
C {lab_pin.sym} 1440 5470 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 1400 5440 0 0 {name=l346 lab=select3_b}
C {lab_pin.sym} 1440 5410 0 1 {name=l347 lab=foot3_a}
C {lab_pin.sym} 1440 5440 0 1 {name=l348 lab=vss}
T {16 fins: the same drop in every unit, side 1} 1360 5490 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 5440 0 0 {name=Nsink3_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 5470 0 1 {name=l349 lab=foot3_a}
C {lab_pin.sym} 1840 5440 0 0 {name=l350 lab=trim_n_coarse}
C {lab_pin.sym} 1880 5410 0 1 {name=l351 lab=drain_a}
C {lab_pin.sym} 1880 5440 0 1 {name=l352 lab=vss}
T {4 fins coarse: 8 fine fins of current, sink on side 1} 1800 5490 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 5700 0 0 {name=Nfoot3_b model=nmos_slvt nfin=16}
C {lab_pin.sym} 120 5730 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 80 5700 0 0 {name=l354 lab=select3_a}
C {lab_pin.sym} 120 5670 0 1 {name=l355 lab=foot3_b}
C {lab_pin.sym} 120 5700 0 1 {name=l356 lab=vss}
T {16 fins: the same drop in every unit, side 0} 40 5750 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 5700 0 0 {name=Nsink3_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 5730 0 1 {name=l357 lab=foot3_b}
C {lab_pin.sym} 520 5700 0 0 {name=l358 lab=trim_n_coarse}
C {lab_pin.sym} 560 5670 0 1 {name=l359 lab=drain_b}
C {lab_pin.sym} 560 5700 0 1 {name=l360 lab=vss}
T {4 fins coarse: 8 fine fins of current, sink on side 0} 480 5750 0 0 0.15 0.15 {}
T {bit 4, weight 16} 0 5960 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 6060 0 0 {name=Ndecode4_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 6090 0 1 {name=l361 lab=select4_a_bar}
C {lab_pin.sym} 80 6060 0 0 {name=l362 lab=trim4}
C {lab_pin.sym} 120 6030 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 120 6060 0 1 {name=l364 lab=vdd}
T {1 fin: static select} 40 6110 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 6060 0 0 {name=Ndecode4_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 6090 0 1 {name=l365 lab=select4_a_bar}
C {lab_pin.sym} 520 6060 0 0 {name=l366 lab=sign_bar}
C {lab_pin.sym} 560 6030 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 560 6060 0 1 {name=l368 lab=vdd}
T {1 fin: static select} 480 6110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 6060 0 0 {name=Ndecode4_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 6090 0 1 {name=l369 lab=decode4_a}
C {lab_pin.sym} 960 6060 0 0 {name=l370 lab=trim4}
C {lab_pin.sym} 1000 6030 0 1 {name=l371 lab=select4_a_bar}
C {lab_pin.sym} 1000 6060 0 1 {name=l372 lab=vss}
T {1 fin: static select} 920 6110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 6060 0 0 {name=Ndecode4_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 6090 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 1400 6060 0 0 {name=l374 lab=sign_bar}
C {lab_pin.sym} 1440 6030 0 1 {name=l375 lab=decode4_a}
C {lab_pin.sym} 1440 6060 0 1 {name=l376 lab=vss}
T {1 fin: static select} 1360 6110 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 6060 0 0 {name=Nselect4_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 6090 0 1 {name=l377 lab=select4_a}
C {lab_pin.sym} 1840 6060 0 0 {name=l378 lab=select4_a_bar}
C {lab_pin.sym} 1880 6030 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1880 6060 0 1 {name=l380 lab=vdd}
T {1 fin: static select} 1800 6110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 6320 0 0 {name=Nselect4_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 6350 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 80 6320 0 0 {name=l382 lab=select4_a_bar}
C {lab_pin.sym} 120 6290 0 1 {name=l383 lab=select4_a}
C {lab_pin.sym} 120 6320 0 1 {name=l384 lab=vss}
T {1 fin: static select} 40 6370 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 6320 0 0 {name=Ndecode4_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 6350 0 1 {name=l385 lab=select4_b_bar}
C {lab_pin.sym} 520 6320 0 0 {name=l386 lab=trim4}
C {lab_pin.sym} 560 6290 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 560 6320 0 1 {name=l388 lab=vdd}
T {1 fin: static select} 480 6370 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 6320 0 0 {name=Ndecode4_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 6350 0 1 {name=l389 lab=select4_b_bar}
C {lab_pin.sym} 960 6320 0 0 {name=l390 lab=trim5}
C {lab_pin.sym} 1000 6290 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 1000 6320 0 1 {name=l392 lab=vdd}
T {1 fin: static select} 920 6370 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 6320 0 0 {name=Ndecode4_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 6350 0 1 {name=l393 lab=decode4_b}
C {lab_pin.sym} 1400 6320 0 0 {name=l394 lab=trim4}
C {lab_pin.sym} 1440 6290 0 1 {name=l395 lab=select4_b_bar}
C {lab_pin.sym} 1440 6320 0 1 {name=l396 lab=vss}
T {1 fin: static select} 1360 6370 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 6320 0 0 {name=Ndecode4_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 6350 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 1840 6320 0 0 {name=l398 lab=trim5}
C {lab_pin.sym} 1880 6290 0 1 {name=l399 lab=decode4_b}
C {lab_pin.sym} 1880 6320 0 1 {name=l400 lab=vss}
T {1 fin: static select} 1800 6370 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 6580 0 0 {name=Nselect4_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 6610 0 1 {name=l401 lab=select4_b}
C {lab_pin.sym} 80 6580 0 0 {name=l402 lab=select4_b_bar}
C {lab_pin.sym} 120 6550 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 120 6580 0 1 {name=l404 lab=vdd}
T {1 fin: static select} 40 6630 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 6580 0 0 {name=Nselect4_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 6610 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 520 6580 0 0 {name=l406 lab=select4_b_bar}
C {lab_pin.sym} 560 6550 0 1 {name=l407 lab=select4_b}
C {lab_pin.sym} 560 6580 0 1 {name=l408 lab=vss}
T {1 fin: static select} 480 6630 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 6580 0 0 {name=Nhead4_a model=pmos_slvt nfin=32}
C {lab_pin.sym} 1000 6610 0 1 {name=l409 lab=head4_a}
C {lab_pin.sym} 960 6580 0 0 {name=l410 lab=select4_a_bar}
C {lab_pin.sym} 1000 6550 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1000 6580 0 1 {name=l412 lab=vdd}
T {32 fins: the same drop in every unit, side 0} 920 6630 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 6580 0 0 {name=Nsource4_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1440 6610 0 1 {name=l413 lab=drain_a}
C {lab_pin.sym} 1400 6580 0 0 {name=l414 lab=trim_p_coarse}
C {lab_pin.sym} 1440 6550 0 1 {name=l415 lab=head4_a}
C {lab_pin.sym} 1440 6580 0 1 {name=l416 lab=vdd}
T {8 fins coarse: 16 fine fins of current, source on side 0} 1360 6630 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 6580 0 0 {name=Nhead4_b model=pmos_slvt nfin=32}
C {lab_pin.sym} 1880 6610 0 1 {name=l417 lab=head4_b}
C {lab_pin.sym} 1840 6580 0 0 {name=l418 lab=select4_b_bar}
C {lab_pin.sym} 1880 6550 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1880 6580 0 1 {name=l420 lab=vdd}
T {32 fins: the same drop in every unit, side 1} 1800 6630 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 6840 0 0 {name=Nsource4_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 120 6870 0 1 {name=l421 lab=drain_b}
C {lab_pin.sym} 80 6840 0 0 {name=l422 lab=trim_p_coarse}
C {lab_pin.sym} 120 6810 0 1 {name=l423 lab=head4_b}
C {lab_pin.sym} 120 6840 0 1 {name=l424 lab=vdd}
T {8 fins coarse: 16 fine fins of current, source on side 1} 40 6890 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 6840 0 0 {name=Nclamp_head4_a model=nmos_lvt nfin=8}
C {lab_pin.sym} 560 6870 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 520 6840 0 0 {name=l426 lab=select4_a_bar}
C {lab_pin.sym} 560 6810 0 1 {name=l427 lab=head4_a}
C {lab_pin.sym} 560 6840 0 1 {name=l428 lab=vss}
T {8 fins: cuts the unit off at once} 480 6890 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 6840 0 0 {name=Nclamp_head4_b model=nmos_lvt nfin=8}
C {lab_pin.sym} 1000 6870 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 960 6840 0 0 {name=l430 lab=select4_b_bar}
C {lab_pin.sym} 1000 6810 0 1 {name=l431 lab=head4_b}
C {lab_pin.sym} 1000 6840 0 1 {name=l432 lab=vss}
T {8 fins: cuts the unit off at once} 920 6890 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 6840 0 0 {name=Nfoot4_a model=nmos_slvt nfin=32}
C {lab_pin.sym} 1440 6870 0 1 {name=l433 lab=vss}
C {lab_pin.sym} 1400 6840 0 0 {name=l434 lab=select4_b}
C {lab_pin.sym} 1440 6810 0 1 {name=l435 lab=foot4_a}
C {lab_pin.sym} 1440 6840 0 1 {name=l436 lab=vss}
T {32 fins: the same drop in every unit, side 1} 1360 6890 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 6840 0 0 {name=Nsink4_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 1880 6870 0 1 {name=l437 lab=foot4_a}
C {lab_pin.sym} 1840 6840 0 0 {name=l438 lab=trim_n_coarse}
C {lab_pin.sym} 1880 6810 0 1 {name=l439 lab=drain_a}
C {lab_pin.sym} 1880 6840 0 1 {name=l440 lab=vss}
T {8 fins coarse: 16 fine fins of current, sink on side 1} 1800 6890 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 7100 0 0 {name=Nfoot4_b model=nmos_slvt nfin=32}
C {lab_pin.sym} 120 7130 0 1 {name=l441 lab=vss}
C {lab_pin.sym} 80 7100 0 0 {name=l442 lab=select4_a}
C {lab_pin.sym} 120 7070 0 1 {name=l443 lab=foot4_b}
C {lab_pin.sym} 120 7100 0 1 {name=l444 lab=vss}
T {32 fins: the same drop in every unit, side 0} 40 7150 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 7100 0 0 {name=Nsink4_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 560 7130 0 1 {name=l445 lab=foot4_b}
C {lab_pin.sym} 520 7100 0 0 {name=l446 lab=trim_n_coarse}
C {lab_pin.sym} 560 7070 0 1 {name=l447 lab=drain_b}
C {lab_pin.sym} 560 7100 0 1 {name=l448 lab=vss}
T {8 fins coarse: 16 fine fins of current, sink on side 0} 480 7150 0 0 0.15 0.15 {}
T {wire loads} 0 7360 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 7390 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 7460 0 0 {name=CW1}
C {lab_pin.sym} 100 7460 0 0 {name=l449 lab=sign_bar}
C {symbols/wire.sym} 300 7460 0 0 {name=CW2}
C {lab_pin.sym} 300 7460 0 0 {name=l450 lab=select0_a_bar}
C {symbols/wire.sym} 500 7460 0 0 {name=CW3}
C {lab_pin.sym} 500 7460 0 0 {name=l451 lab=decode0_a}
C {symbols/wire.sym} 700 7460 0 0 {name=CW4}
C {lab_pin.sym} 700 7460 0 0 {name=l452 lab=select0_a}
C {symbols/wire.sym} 900 7460 0 0 {name=CW5}
C {lab_pin.sym} 900 7460 0 0 {name=l453 lab=select0_b_bar}
C {symbols/wire.sym} 1100 7460 0 0 {name=CW6}
C {lab_pin.sym} 1100 7460 0 0 {name=l454 lab=decode0_b}
C {symbols/wire.sym} 1300 7460 0 0 {name=CW7}
C {lab_pin.sym} 1300 7460 0 0 {name=l455 lab=select0_b}
C {symbols/wire.sym} 1500 7460 0 0 {name=CW8}
C {lab_pin.sym} 1500 7460 0 0 {name=l456 lab=head0_a}
C {symbols/wire.sym} 100 7540 0 0 {name=CW9}
C {lab_pin.sym} 100 7540 0 0 {name=l457 lab=head0_b}
C {symbols/wire.sym} 300 7540 0 0 {name=CW10}
C {lab_pin.sym} 300 7540 0 0 {name=l458 lab=foot0_a}
C {symbols/wire.sym} 500 7540 0 0 {name=CW11}
C {lab_pin.sym} 500 7540 0 0 {name=l459 lab=foot0_b}
C {symbols/wire.sym} 700 7540 0 0 {name=CW12}
C {lab_pin.sym} 700 7540 0 0 {name=l460 lab=select1_a_bar}
C {symbols/wire.sym} 900 7540 0 0 {name=CW13}
C {lab_pin.sym} 900 7540 0 0 {name=l461 lab=decode1_a}
C {symbols/wire.sym} 1100 7540 0 0 {name=CW14}
C {lab_pin.sym} 1100 7540 0 0 {name=l462 lab=select1_a}
C {symbols/wire.sym} 1300 7540 0 0 {name=CW15}
C {lab_pin.sym} 1300 7540 0 0 {name=l463 lab=select1_b_bar}
C {symbols/wire.sym} 1500 7540 0 0 {name=CW16}
C {lab_pin.sym} 1500 7540 0 0 {name=l464 lab=decode1_b}
C {symbols/wire.sym} 100 7620 0 0 {name=CW17}
C {lab_pin.sym} 100 7620 0 0 {name=l465 lab=select1_b}
C {symbols/wire.sym} 300 7620 0 0 {name=CW18}
C {lab_pin.sym} 300 7620 0 0 {name=l466 lab=head1_a}
C {symbols/wire.sym} 500 7620 0 0 {name=CW19}
C {lab_pin.sym} 500 7620 0 0 {name=l467 lab=head1_b}
C {symbols/wire.sym} 700 7620 0 0 {name=CW20}
C {lab_pin.sym} 700 7620 0 0 {name=l468 lab=foot1_a}
C {symbols/wire.sym} 900 7620 0 0 {name=CW21}
C {lab_pin.sym} 900 7620 0 0 {name=l469 lab=foot1_b}
C {symbols/wire.sym} 1100 7620 0 0 {name=CW22}
C {lab_pin.sym} 1100 7620 0 0 {name=l470 lab=select2_a_bar}
C {symbols/wire.sym} 1300 7620 0 0 {name=CW23}
C {lab_pin.sym} 1300 7620 0 0 {name=l471 lab=decode2_a}
C {symbols/wire.sym} 1500 7620 0 0 {name=CW24}
C {lab_pin.sym} 1500 7620 0 0 {name=l472 lab=select2_a}
C {symbols/wire.sym} 100 7700 0 0 {name=CW25}
C {lab_pin.sym} 100 7700 0 0 {name=l473 lab=select2_b_bar}
C {symbols/wire.sym} 300 7700 0 0 {name=CW26}
C {lab_pin.sym} 300 7700 0 0 {name=l474 lab=decode2_b}
C {symbols/wire.sym} 500 7700 0 0 {name=CW27}
C {lab_pin.sym} 500 7700 0 0 {name=l475 lab=select2_b}
C {symbols/wire.sym} 700 7700 0 0 {name=CW28}
C {lab_pin.sym} 700 7700 0 0 {name=l476 lab=head2_a}
C {symbols/wire.sym} 900 7700 0 0 {name=CW29}
C {lab_pin.sym} 900 7700 0 0 {name=l477 lab=head2_b}
C {symbols/wire.sym} 1100 7700 0 0 {name=CW30}
C {lab_pin.sym} 1100 7700 0 0 {name=l478 lab=foot2_a}
C {symbols/wire.sym} 1300 7700 0 0 {name=CW31}
C {lab_pin.sym} 1300 7700 0 0 {name=l479 lab=foot2_b}
C {symbols/wire.sym} 1500 7700 0 0 {name=CW32}
C {lab_pin.sym} 1500 7700 0 0 {name=l480 lab=select3_a_bar}
C {symbols/wire.sym} 100 7780 0 0 {name=CW33}
C {lab_pin.sym} 100 7780 0 0 {name=l481 lab=decode3_a}
C {symbols/wire.sym} 300 7780 0 0 {name=CW34}
C {lab_pin.sym} 300 7780 0 0 {name=l482 lab=select3_a}
C {symbols/wire.sym} 500 7780 0 0 {name=CW35}
C {lab_pin.sym} 500 7780 0 0 {name=l483 lab=select3_b_bar}
C {symbols/wire.sym} 700 7780 0 0 {name=CW36}
C {lab_pin.sym} 700 7780 0 0 {name=l484 lab=decode3_b}
C {symbols/wire.sym} 900 7780 0 0 {name=CW37}
C {lab_pin.sym} 900 7780 0 0 {name=l485 lab=select3_b}
C {symbols/wire.sym} 1100 7780 0 0 {name=CW38}
C {lab_pin.sym} 1100 7780 0 0 {name=l486 lab=head3_a}
C {symbols/wire.sym} 1300 7780 0 0 {name=CW39}
C {lab_pin.sym} 1300 7780 0 0 {name=l487 lab=head3_b}
C {symbols/wire.sym} 1500 7780 0 0 {name=CW40}
C {lab_pin.sym} 1500 7780 0 0 {name=l488 lab=foot3_a}
C {symbols/wire.sym} 100 7860 0 0 {name=CW41}
C {lab_pin.sym} 100 7860 0 0 {name=l489 lab=foot3_b}
C {symbols/wire.sym} 300 7860 0 0 {name=CW42}
C {lab_pin.sym} 300 7860 0 0 {name=l490 lab=select4_a_bar}
C {symbols/wire.sym} 500 7860 0 0 {name=CW43}
C {lab_pin.sym} 500 7860 0 0 {name=l491 lab=decode4_a}
C {symbols/wire.sym} 700 7860 0 0 {name=CW44}
C {lab_pin.sym} 700 7860 0 0 {name=l492 lab=select4_a}
C {symbols/wire.sym} 900 7860 0 0 {name=CW45}
C {lab_pin.sym} 900 7860 0 0 {name=l493 lab=select4_b_bar}
C {symbols/wire.sym} 1100 7860 0 0 {name=CW46}
C {lab_pin.sym} 1100 7860 0 0 {name=l494 lab=decode4_b}
C {symbols/wire.sym} 1300 7860 0 0 {name=CW47}
C {lab_pin.sym} 1300 7860 0 0 {name=l495 lab=select4_b}
C {symbols/wire.sym} 1500 7860 0 0 {name=CW48}
C {lab_pin.sym} 1500 7860 0 0 {name=l496 lab=head4_a}
C {symbols/wire.sym} 100 7940 0 0 {name=CW49}
C {lab_pin.sym} 100 7940 0 0 {name=l497 lab=head4_b}
C {symbols/wire.sym} 300 7940 0 0 {name=CW50}
C {lab_pin.sym} 300 7940 0 0 {name=l498 lab=foot4_a}
C {symbols/wire.sym} 500 7940 0 0 {name=CW51}
C {lab_pin.sym} 500 7940 0 0 {name=l499 lab=foot4_b}
