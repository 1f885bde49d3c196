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
T {current. A unit that is off floats only its own small source node, the same on both drains whatever} -420 -50 0 0 0.2 0.2 {}
T {the side bit, because a node hung on a unit through a second switch carried charge into the drain} -420 -30 0 0 0.2 0.2 {}
T {for several windows when the bit came on. Bits 0 and 1 run on the fine lines, the rest at four times} -420 -10 0 0 0.2 0.2 {}
T {the current a fin on the coarse lines. The code is the side in trim5 and the magnitude in trim4 to} -420 10 0 0 0.2 0.2 {}
T {trim0: plus or minus magnitude steps.} -420 30 0 0 0.2 0.2 {}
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
C {symbols/nfet.sym} 540 1240 0 0 {name=Nfoot0_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 1270 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 520 1240 0 0 {name=l74 lab=select0_b}
C {lab_pin.sym} 560 1210 0 1 {name=l75 lab=foot0_a}
C {lab_pin.sym} 560 1240 0 1 {name=l76 lab=vss}
T {2 fins: the same drop in every unit, side 1} 480 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1240 0 0 {name=Nsink0_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 1270 0 1 {name=l77 lab=foot0_a}
C {lab_pin.sym} 960 1240 0 0 {name=l78 lab=trim_n_fine}
C {lab_pin.sym} 1000 1210 0 1 {name=l79 lab=drain_a}
C {lab_pin.sym} 1000 1240 0 1 {name=l80 lab=vss}
T {2 fins fine: 1 fine fin of current, sink on side 1} 920 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1240 0 0 {name=Nfoot0_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 1270 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1400 1240 0 0 {name=l82 lab=select0_a}
C {lab_pin.sym} 1440 1210 0 1 {name=l83 lab=foot0_b}
C {lab_pin.sym} 1440 1240 0 1 {name=l84 lab=vss}
T {2 fins: the same drop in every unit, side 0} 1360 1290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1240 0 0 {name=Nsink0_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 1270 0 1 {name=l85 lab=foot0_b}
C {lab_pin.sym} 1840 1240 0 0 {name=l86 lab=trim_n_fine}
C {lab_pin.sym} 1880 1210 0 1 {name=l87 lab=drain_b}
C {lab_pin.sym} 1880 1240 0 1 {name=l88 lab=vss}
T {2 fins fine: 1 fine fin of current, sink on side 0} 1800 1290 0 0 0.15 0.15 {}
T {bit 1, weight 2} 0 1500 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 1600 0 0 {name=Ndecode1_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1630 0 1 {name=l89 lab=select1_a_bar}
C {lab_pin.sym} 80 1600 0 0 {name=l90 lab=trim1}
C {lab_pin.sym} 120 1570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1600 0 1 {name=l92 lab=vdd}
T {1 fin: static select} 40 1650 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1600 0 0 {name=Ndecode1_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 1630 0 1 {name=l93 lab=select1_a_bar}
C {lab_pin.sym} 520 1600 0 0 {name=l94 lab=sign_bar}
C {lab_pin.sym} 560 1570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 560 1600 0 1 {name=l96 lab=vdd}
T {1 fin: static select} 480 1650 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1600 0 0 {name=Ndecode1_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 1630 0 1 {name=l97 lab=decode1_a}
C {lab_pin.sym} 960 1600 0 0 {name=l98 lab=trim1}
C {lab_pin.sym} 1000 1570 0 1 {name=l99 lab=select1_a_bar}
C {lab_pin.sym} 1000 1600 0 1 {name=l100 lab=vss}
T {1 fin: static select} 920 1650 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1600 0 0 {name=Ndecode1_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 1630 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1400 1600 0 0 {name=l102 lab=sign_bar}
C {lab_pin.sym} 1440 1570 0 1 {name=l103 lab=decode1_a}
C {lab_pin.sym} 1440 1600 0 1 {name=l104 lab=vss}
T {1 fin: static select} 1360 1650 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1600 0 0 {name=Nselect1_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 1630 0 1 {name=l105 lab=select1_a}
C {lab_pin.sym} 1840 1600 0 0 {name=l106 lab=select1_a_bar}
C {lab_pin.sym} 1880 1570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1880 1600 0 1 {name=l108 lab=vdd}
T {1 fin: static select} 1800 1650 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1860 0 0 {name=Nselect1_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 1890 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 80 1860 0 0 {name=l110 lab=select1_a_bar}
C {lab_pin.sym} 120 1830 0 1 {name=l111 lab=select1_a}
C {lab_pin.sym} 120 1860 0 1 {name=l112 lab=vss}
T {1 fin: static select} 40 1910 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1860 0 0 {name=Ndecode1_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 1890 0 1 {name=l113 lab=select1_b_bar}
C {lab_pin.sym} 520 1860 0 0 {name=l114 lab=trim1}
C {lab_pin.sym} 560 1830 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 560 1860 0 1 {name=l116 lab=vdd}
T {1 fin: static select} 480 1910 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1860 0 0 {name=Ndecode1_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 1890 0 1 {name=l117 lab=select1_b_bar}
C {lab_pin.sym} 960 1860 0 0 {name=l118 lab=trim5}
C {lab_pin.sym} 1000 1830 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1000 1860 0 1 {name=l120 lab=vdd}
T {1 fin: static select} 920 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1860 0 0 {name=Ndecode1_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 1890 0 1 {name=l121 lab=decode1_b}
C {lab_pin.sym} 1400 1860 0 0 {name=l122 lab=trim1}
C {lab_pin.sym} 1440 1830 0 1 {name=l123 lab=select1_b_bar}
C {lab_pin.sym} 1440 1860 0 1 {name=l124 lab=vss}
T {1 fin: static select} 1360 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1860 0 0 {name=Ndecode1_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 1890 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1840 1860 0 0 {name=l126 lab=trim5}
C {lab_pin.sym} 1880 1830 0 1 {name=l127 lab=decode1_b}
C {lab_pin.sym} 1880 1860 0 1 {name=l128 lab=vss}
T {1 fin: static select} 1800 1910 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2120 0 0 {name=Nselect1_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2150 0 1 {name=l129 lab=select1_b}
C {lab_pin.sym} 80 2120 0 0 {name=l130 lab=select1_b_bar}
C {lab_pin.sym} 120 2090 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 120 2120 0 1 {name=l132 lab=vdd}
T {1 fin: static select} 40 2170 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2120 0 0 {name=Nselect1_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2150 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 520 2120 0 0 {name=l134 lab=select1_b_bar}
C {lab_pin.sym} 560 2090 0 1 {name=l135 lab=select1_b}
C {lab_pin.sym} 560 2120 0 1 {name=l136 lab=vss}
T {1 fin: static select} 480 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2120 0 0 {name=Nhead1_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 2150 0 1 {name=l137 lab=head1_a}
C {lab_pin.sym} 960 2120 0 0 {name=l138 lab=select1_a_bar}
C {lab_pin.sym} 1000 2090 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1000 2120 0 1 {name=l140 lab=vdd}
T {4 fins: the same drop in every unit, side 0} 920 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2120 0 0 {name=Nsource1_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 2150 0 1 {name=l141 lab=drain_a}
C {lab_pin.sym} 1400 2120 0 0 {name=l142 lab=trim_p_fine}
C {lab_pin.sym} 1440 2090 0 1 {name=l143 lab=head1_a}
C {lab_pin.sym} 1440 2120 0 1 {name=l144 lab=vdd}
T {4 fins fine: 2 fine fins of current, source on side 0} 1360 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2120 0 0 {name=Nhead1_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 1880 2150 0 1 {name=l145 lab=head1_b}
C {lab_pin.sym} 1840 2120 0 0 {name=l146 lab=select1_b_bar}
C {lab_pin.sym} 1880 2090 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1880 2120 0 1 {name=l148 lab=vdd}
T {4 fins: the same drop in every unit, side 1} 1800 2170 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2380 0 0 {name=Nsource1_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 2410 0 1 {name=l149 lab=drain_b}
C {lab_pin.sym} 80 2380 0 0 {name=l150 lab=trim_p_fine}
C {lab_pin.sym} 120 2350 0 1 {name=l151 lab=head1_b}
C {lab_pin.sym} 120 2380 0 1 {name=l152 lab=vdd}
T {4 fins fine: 2 fine fins of current, source on side 1} 40 2430 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2380 0 0 {name=Nfoot1_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 2410 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 520 2380 0 0 {name=l154 lab=select1_b}
C {lab_pin.sym} 560 2350 0 1 {name=l155 lab=foot1_a}
C {lab_pin.sym} 560 2380 0 1 {name=l156 lab=vss}
T {4 fins: the same drop in every unit, side 1} 480 2430 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2380 0 0 {name=Nsink1_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 2410 0 1 {name=l157 lab=foot1_a}
C {lab_pin.sym} 960 2380 0 0 {name=l158 lab=trim_n_fine}
C {lab_pin.sym} 1000 2350 0 1 {name=l159 lab=drain_a}
C {lab_pin.sym} 1000 2380 0 1 {name=l160 lab=vss}
T {4 fins fine: 2 fine fins of current, sink on side 1} 920 2430 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2380 0 0 {name=Nfoot1_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1440 2410 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1400 2380 0 0 {name=l162 lab=select1_a}
C {lab_pin.sym} 1440 2350 0 1 {name=l163 lab=foot1_b}
C {lab_pin.sym} 1440 2380 0 1 {name=l164 lab=vss}
T {4 fins: the same drop in every unit, side 0} 1360 2430 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2380 0 0 {name=Nsink1_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 2410 0 1 {name=l165 lab=foot1_b}
C {lab_pin.sym} 1840 2380 0 0 {name=l166 lab=trim_n_fine}
C {lab_pin.sym} 1880 2350 0 1 {name=l167 lab=drain_b}
C {lab_pin.sym} 1880 2380 0 1 {name=l168 lab=vss}
T {4 fins fine: 2 fine fins of current, sink on side 0} 1800 2430 0 0 0.15 0.15 {}
T {bit 2, weight 4} 0 2640 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 2740 0 0 {name=Ndecode2_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2770 0 1 {name=l169 lab=select2_a_bar}
C {lab_pin.sym} 80 2740 0 0 {name=l170 lab=trim2}
C {lab_pin.sym} 120 2710 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 120 2740 0 1 {name=l172 lab=vdd}
T {1 fin: static select} 40 2790 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2740 0 0 {name=Ndecode2_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 2770 0 1 {name=l173 lab=select2_a_bar}
C {lab_pin.sym} 520 2740 0 0 {name=l174 lab=sign_bar}
C {lab_pin.sym} 560 2710 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 560 2740 0 1 {name=l176 lab=vdd}
T {1 fin: static select} 480 2790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2740 0 0 {name=Ndecode2_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 2770 0 1 {name=l177 lab=decode2_a}
C {lab_pin.sym} 960 2740 0 0 {name=l178 lab=trim2}
C {lab_pin.sym} 1000 2710 0 1 {name=l179 lab=select2_a_bar}
C {lab_pin.sym} 1000 2740 0 1 {name=l180 lab=vss}
T {1 fin: static select} 920 2790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2740 0 0 {name=Ndecode2_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 2770 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1400 2740 0 0 {name=l182 lab=sign_bar}
C {lab_pin.sym} 1440 2710 0 1 {name=l183 lab=decode2_a}
C {lab_pin.sym} 1440 2740 0 1 {name=l184 lab=vss}
T {1 fin: static select} 1360 2790 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2740 0 0 {name=Nselect2_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 2770 0 1 {name=l185 lab=select2_a}
C {lab_pin.sym} 1840 2740 0 0 {name=l186 lab=select2_a_bar}
C {lab_pin.sym} 1880 2710 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1880 2740 0 1 {name=l188 lab=vdd}
T {1 fin: static select} 1800 2790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 3000 0 0 {name=Nselect2_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3030 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 80 3000 0 0 {name=l190 lab=select2_a_bar}
C {lab_pin.sym} 120 2970 0 1 {name=l191 lab=select2_a}
C {lab_pin.sym} 120 3000 0 1 {name=l192 lab=vss}
T {1 fin: static select} 40 3050 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3000 0 0 {name=Ndecode2_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 3030 0 1 {name=l193 lab=select2_b_bar}
C {lab_pin.sym} 520 3000 0 0 {name=l194 lab=trim2}
C {lab_pin.sym} 560 2970 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 560 3000 0 1 {name=l196 lab=vdd}
T {1 fin: static select} 480 3050 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3000 0 0 {name=Ndecode2_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 3030 0 1 {name=l197 lab=select2_b_bar}
C {lab_pin.sym} 960 3000 0 0 {name=l198 lab=trim5}
C {lab_pin.sym} 1000 2970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1000 3000 0 1 {name=l200 lab=vdd}
T {1 fin: static select} 920 3050 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3000 0 0 {name=Ndecode2_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 3030 0 1 {name=l201 lab=decode2_b}
C {lab_pin.sym} 1400 3000 0 0 {name=l202 lab=trim2}
C {lab_pin.sym} 1440 2970 0 1 {name=l203 lab=select2_b_bar}
C {lab_pin.sym} 1440 3000 0 1 {name=l204 lab=vss}
T {1 fin: static select} 1360 3050 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 3000 0 0 {name=Ndecode2_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 3030 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1840 3000 0 0 {name=l206 lab=trim5}
C {lab_pin.sym} 1880 2970 0 1 {name=l207 lab=decode2_b}
C {lab_pin.sym} 1880 3000 0 1 {name=l208 lab=vss}
T {1 fin: static select} 1800 3050 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 3260 0 0 {name=Nselect2_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 3290 0 1 {name=l209 lab=select2_b}
C {lab_pin.sym} 80 3260 0 0 {name=l210 lab=select2_b_bar}
C {lab_pin.sym} 120 3230 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 120 3260 0 1 {name=l212 lab=vdd}
T {1 fin: static select} 40 3310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3260 0 0 {name=Nselect2_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 3290 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 520 3260 0 0 {name=l214 lab=select2_b_bar}
C {lab_pin.sym} 560 3230 0 1 {name=l215 lab=select2_b}
C {lab_pin.sym} 560 3260 0 1 {name=l216 lab=vss}
T {1 fin: static select} 480 3310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3260 0 0 {name=Nhead2_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 3290 0 1 {name=l217 lab=head2_a}
C {lab_pin.sym} 960 3260 0 0 {name=l218 lab=select2_a_bar}
C {lab_pin.sym} 1000 3230 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1000 3260 0 1 {name=l220 lab=vdd}
T {8 fins: the same drop in every unit, side 0} 920 3310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 3260 0 0 {name=Nsource2_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1440 3290 0 1 {name=l221 lab=drain_a}
C {lab_pin.sym} 1400 3260 0 0 {name=l222 lab=trim_p_coarse}
C {lab_pin.sym} 1440 3230 0 1 {name=l223 lab=head2_a}
C {lab_pin.sym} 1440 3260 0 1 {name=l224 lab=vdd}
T {2 fins coarse: 4 fine fins of current, source on side 0} 1360 3310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3260 0 0 {name=Nhead2_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 1880 3290 0 1 {name=l225 lab=head2_b}
C {lab_pin.sym} 1840 3260 0 0 {name=l226 lab=select2_b_bar}
C {lab_pin.sym} 1880 3230 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1880 3260 0 1 {name=l228 lab=vdd}
T {8 fins: the same drop in every unit, side 1} 1800 3310 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 3520 0 0 {name=Nsource2_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 3550 0 1 {name=l229 lab=drain_b}
C {lab_pin.sym} 80 3520 0 0 {name=l230 lab=trim_p_coarse}
C {lab_pin.sym} 120 3490 0 1 {name=l231 lab=head2_b}
C {lab_pin.sym} 120 3520 0 1 {name=l232 lab=vdd}
T {2 fins coarse: 4 fine fins of current, source on side 1} 40 3570 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3520 0 0 {name=Nfoot2_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 560 3550 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 520 3520 0 0 {name=l234 lab=select2_b}
C {lab_pin.sym} 560 3490 0 1 {name=l235 lab=foot2_a}
C {lab_pin.sym} 560 3520 0 1 {name=l236 lab=vss}
T {8 fins: the same drop in every unit, side 1} 480 3570 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3520 0 0 {name=Nsink2_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 3550 0 1 {name=l237 lab=foot2_a}
C {lab_pin.sym} 960 3520 0 0 {name=l238 lab=trim_n_coarse}
C {lab_pin.sym} 1000 3490 0 1 {name=l239 lab=drain_a}
C {lab_pin.sym} 1000 3520 0 1 {name=l240 lab=vss}
T {2 fins coarse: 4 fine fins of current, sink on side 1} 920 3570 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3520 0 0 {name=Nfoot2_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 1440 3550 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1400 3520 0 0 {name=l242 lab=select2_a}
C {lab_pin.sym} 1440 3490 0 1 {name=l243 lab=foot2_b}
C {lab_pin.sym} 1440 3520 0 1 {name=l244 lab=vss}
T {8 fins: the same drop in every unit, side 0} 1360 3570 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 3520 0 0 {name=Nsink2_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 3550 0 1 {name=l245 lab=foot2_b}
C {lab_pin.sym} 1840 3520 0 0 {name=l246 lab=trim_n_coarse}
C {lab_pin.sym} 1880 3490 0 1 {name=l247 lab=drain_b}
C {lab_pin.sym} 1880 3520 0 1 {name=l248 lab=vss}
T {2 fins coarse: 4 fine fins of current, sink on side 0} 1800 3570 0 0 0.15 0.15 {}
T {bit 3, weight 8} 0 3780 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 3880 0 0 {name=Ndecode3_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 3910 0 1 {name=l249 lab=select3_a_bar}
C {lab_pin.sym} 80 3880 0 0 {name=l250 lab=trim3}
C {lab_pin.sym} 120 3850 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 120 3880 0 1 {name=l252 lab=vdd}
T {1 fin: static select} 40 3930 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3880 0 0 {name=Ndecode3_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 3910 0 1 {name=l253 lab=select3_a_bar}
C {lab_pin.sym} 520 3880 0 0 {name=l254 lab=sign_bar}
C {lab_pin.sym} 560 3850 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 560 3880 0 1 {name=l256 lab=vdd}
T {1 fin: static select} 480 3930 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3880 0 0 {name=Ndecode3_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 3910 0 1 {name=l257 lab=decode3_a}
C {lab_pin.sym} 960 3880 0 0 {name=l258 lab=trim3}
C {lab_pin.sym} 1000 3850 0 1 {name=l259 lab=select3_a_bar}
C {lab_pin.sym} 1000 3880 0 1 {name=l260 lab=vss}
T {1 fin: static select} 920 3930 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3880 0 0 {name=Ndecode3_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 3910 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1400 3880 0 0 {name=l262 lab=sign_bar}
C {lab_pin.sym} 1440 3850 0 1 {name=l263 lab=decode3_a}
C {lab_pin.sym} 1440 3880 0 1 {name=l264 lab=vss}
T {1 fin: static select} 1360 3930 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3880 0 0 {name=Nselect3_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 3910 0 1 {name=l265 lab=select3_a}
C {lab_pin.sym} 1840 3880 0 0 {name=l266 lab=select3_a_bar}
C {lab_pin.sym} 1880 3850 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1880 3880 0 1 {name=l268 lab=vdd}
T {1 fin: static select} 1800 3930 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 4140 0 0 {name=Nselect3_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 4170 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 80 4140 0 0 {name=l270 lab=select3_a_bar}
C {lab_pin.sym} 120 4110 0 1 {name=l271 lab=select3_a}
C {lab_pin.sym} 120 4140 0 1 {name=l272 lab=vss}
T {1 fin: static select} 40 4190 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 4140 0 0 {name=Ndecode3_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 4170 0 1 {name=l273 lab=select3_b_bar}
C {lab_pin.sym} 520 4140 0 0 {name=l274 lab=trim3}
C {lab_pin.sym} 560 4110 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 560 4140 0 1 {name=l276 lab=vdd}
T {1 fin: static select} 480 4190 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 4140 0 0 {name=Ndecode3_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 4170 0 1 {name=l277 lab=select3_b_bar}
C {lab_pin.sym} 960 4140 0 0 {name=l278 lab=trim5}
C {lab_pin.sym} 1000 4110 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1000 4140 0 1 {name=l280 lab=vdd}
T {1 fin: static select} 920 4190 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4140 0 0 {name=Ndecode3_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 4170 0 1 {name=l281 lab=decode3_b}
C {lab_pin.sym} 1400 4140 0 0 {name=l282 lab=trim3}
C {lab_pin.sym} 1440 4110 0 1 {name=l283 lab=select3_b_bar}
C {lab_pin.sym} 1440 4140 0 1 {name=l284 lab=vss}
T {1 fin: static select} 1360 4190 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 4140 0 0 {name=Ndecode3_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 4170 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 1840 4140 0 0 {name=l286 lab=trim5}
C {lab_pin.sym} 1880 4110 0 1 {name=l287 lab=decode3_b}
C {lab_pin.sym} 1880 4140 0 1 {name=l288 lab=vss}
T {1 fin: static select} 1800 4190 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 4400 0 0 {name=Nselect3_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 4430 0 1 {name=l289 lab=select3_b}
C {lab_pin.sym} 80 4400 0 0 {name=l290 lab=select3_b_bar}
C {lab_pin.sym} 120 4370 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 120 4400 0 1 {name=l292 lab=vdd}
T {1 fin: static select} 40 4450 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4400 0 0 {name=Nselect3_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 4430 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 520 4400 0 0 {name=l294 lab=select3_b_bar}
C {lab_pin.sym} 560 4370 0 1 {name=l295 lab=select3_b}
C {lab_pin.sym} 560 4400 0 1 {name=l296 lab=vss}
T {1 fin: static select} 480 4450 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 4400 0 0 {name=Nhead3_a model=pmos_slvt nfin=16}
C {lab_pin.sym} 1000 4430 0 1 {name=l297 lab=head3_a}
C {lab_pin.sym} 960 4400 0 0 {name=l298 lab=select3_a_bar}
C {lab_pin.sym} 1000 4370 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1000 4400 0 1 {name=l300 lab=vdd}
T {16 fins: the same drop in every unit, side 0} 920 4450 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 4400 0 0 {name=Nsource3_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 4430 0 1 {name=l301 lab=drain_a}
C {lab_pin.sym} 1400 4400 0 0 {name=l302 lab=trim_p_coarse}
C {lab_pin.sym} 1440 4370 0 1 {name=l303 lab=head3_a}
C {lab_pin.sym} 1440 4400 0 1 {name=l304 lab=vdd}
T {4 fins coarse: 8 fine fins of current, source on side 0} 1360 4450 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 4400 0 0 {name=Nhead3_b model=pmos_slvt nfin=16}
C {lab_pin.sym} 1880 4430 0 1 {name=l305 lab=head3_b}
C {lab_pin.sym} 1840 4400 0 0 {name=l306 lab=select3_b_bar}
C {lab_pin.sym} 1880 4370 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1880 4400 0 1 {name=l308 lab=vdd}
T {16 fins: the same drop in every unit, side 1} 1800 4450 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 4660 0 0 {name=Nsource3_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 4690 0 1 {name=l309 lab=drain_b}
C {lab_pin.sym} 80 4660 0 0 {name=l310 lab=trim_p_coarse}
C {lab_pin.sym} 120 4630 0 1 {name=l311 lab=head3_b}
C {lab_pin.sym} 120 4660 0 1 {name=l312 lab=vdd}
T {4 fins coarse: 8 fine fins of current, source on side 1} 40 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4660 0 0 {name=Nfoot3_a model=nmos_slvt nfin=16}
C {lab_pin.sym} 560 4690 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 520 4660 0 0 {name=l314 lab=select3_b}
C {lab_pin.sym} 560 4630 0 1 {name=l315 lab=foot3_a}
C {lab_pin.sym} 560 4660 0 1 {name=l316 lab=vss}
T {16 fins: the same drop in every unit, side 1} 480 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 4660 0 0 {name=Nsink3_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 4690 0 1 {name=l317 lab=foot3_a}
C {lab_pin.sym} 960 4660 0 0 {name=l318 lab=trim_n_coarse}
C {lab_pin.sym} 1000 4630 0 1 {name=l319 lab=drain_a}
C {lab_pin.sym} 1000 4660 0 1 {name=l320 lab=vss}
T {4 fins coarse: 8 fine fins of current, sink on side 1} 920 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4660 0 0 {name=Nfoot3_b model=nmos_slvt nfin=16}
C {lab_pin.sym} 1440 4690 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1400 4660 0 0 {name=l322 lab=select3_a}
C {lab_pin.sym} 1440 4630 0 1 {name=l323 lab=foot3_b}
C {lab_pin.sym} 1440 4660 0 1 {name=l324 lab=vss}
T {16 fins: the same drop in every unit, side 0} 1360 4710 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 4660 0 0 {name=Nsink3_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 4690 0 1 {name=l325 lab=foot3_b}
C {lab_pin.sym} 1840 4660 0 0 {name=l326 lab=trim_n_coarse}
C {lab_pin.sym} 1880 4630 0 1 {name=l327 lab=drain_b}
C {lab_pin.sym} 1880 4660 0 1 {name=l328 lab=vss}
T {4 fins coarse: 8 fine fins of current, sink on side 0} 1800 4710 0 0 0.15 0.15 {}
T {bit 4, weight 16} 0 4920 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 5020 0 0 {name=Ndecode4_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 5050 0 1 {name=l329 lab=select4_a_bar}
C {lab_pin.sym} 80 5020 0 0 {name=l330 lab=trim4}
C {lab_pin.sym} 120 4990 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 120 5020 0 1 {name=l332 lab=vdd}
T {1 fin: static select} 40 5070 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 5020 0 0 {name=Ndecode4_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 5050 0 1 {name=l333 lab=select4_a_bar}
C {lab_pin.sym} 520 5020 0 0 {name=l334 lab=sign_bar}
C {lab_pin.sym} 560 4990 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 560 5020 0 1 {name=l336 lab=vdd}
T {1 fin: static select} 480 5070 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 5020 0 0 {name=Ndecode4_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 5050 0 1 {name=l337 lab=decode4_a}
C {lab_pin.sym} 960 5020 0 0 {name=l338 lab=trim4}
C {lab_pin.sym} 1000 4990 0 1 {name=l339 lab=select4_a_bar}
C {lab_pin.sym} 1000 5020 0 1 {name=l340 lab=vss}
T {1 fin: static select} 920 5070 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 5020 0 0 {name=Ndecode4_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 5050 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 1400 5020 0 0 {name=l342 lab=sign_bar}
C {lab_pin.sym} 1440 4990 0 1 {name=l343 lab=decode4_a}
C {lab_pin.sym} 1440 5020 0 1 {name=l344 lab=vss}
T {1 fin: static select} 1360 5070 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 5020 0 0 {name=Nselect4_a_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 5050 0 1 {name=l345 lab=select4_a}
C {lab_pin.sym} 1840 5020 0 0 {name=l346 lab=select4_a_bar}
C {lab_pin.sym} 1880 4990 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 1880 5020 0 1 {name=l348 lab=vdd}
T {1 fin: static select} 1800 5070 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 5280 0 0 {name=Nselect4_a_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 5310 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 80 5280 0 0 {name=l350 lab=select4_a_bar}
C {lab_pin.sym} 120 5250 0 1 {name=l351 lab=select4_a}
C {lab_pin.sym} 120 5280 0 1 {name=l352 lab=vss}
T {1 fin: static select} 40 5330 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 5280 0 0 {name=Ndecode4_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 5310 0 1 {name=l353 lab=select4_b_bar}
C {lab_pin.sym} 520 5280 0 0 {name=l354 lab=trim4}
C {lab_pin.sym} 560 5250 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 560 5280 0 1 {name=l356 lab=vdd}
T {1 fin: static select} 480 5330 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 5280 0 0 {name=Ndecode4_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 5310 0 1 {name=l357 lab=select4_b_bar}
C {lab_pin.sym} 960 5280 0 0 {name=l358 lab=trim5}
C {lab_pin.sym} 1000 5250 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 1000 5280 0 1 {name=l360 lab=vdd}
T {1 fin: static select} 920 5330 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 5280 0 0 {name=Ndecode4_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 5310 0 1 {name=l361 lab=decode4_b}
C {lab_pin.sym} 1400 5280 0 0 {name=l362 lab=trim4}
C {lab_pin.sym} 1440 5250 0 1 {name=l363 lab=select4_b_bar}
C {lab_pin.sym} 1440 5280 0 1 {name=l364 lab=vss}
T {1 fin: static select} 1360 5330 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 5280 0 0 {name=Ndecode4_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 5310 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 1840 5280 0 0 {name=l366 lab=trim5}
C {lab_pin.sym} 1880 5250 0 1 {name=l367 lab=decode4_b}
C {lab_pin.sym} 1880 5280 0 1 {name=l368 lab=vss}
T {1 fin: static select} 1800 5330 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 5540 0 0 {name=Nselect4_b_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 5570 0 1 {name=l369 lab=select4_b}
C {lab_pin.sym} 80 5540 0 0 {name=l370 lab=select4_b_bar}
C {lab_pin.sym} 120 5510 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 120 5540 0 1 {name=l372 lab=vdd}
T {1 fin: static select} 40 5590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 5540 0 0 {name=Nselect4_b_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 5570 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 520 5540 0 0 {name=l374 lab=select4_b_bar}
C {lab_pin.sym} 560 5510 0 1 {name=l375 lab=select4_b}
C {lab_pin.sym} 560 5540 0 1 {name=l376 lab=vss}
T {1 fin: static select} 480 5590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 5540 0 0 {name=Nhead4_a model=pmos_slvt nfin=32}
C {lab_pin.sym} 1000 5570 0 1 {name=l377 lab=head4_a}
C {lab_pin.sym} 960 5540 0 0 {name=l378 lab=select4_a_bar}
C {lab_pin.sym} 1000 5510 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1000 5540 0 1 {name=l380 lab=vdd}
T {32 fins: the same drop in every unit, side 0} 920 5590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 5540 0 0 {name=Nsource4_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1440 5570 0 1 {name=l381 lab=drain_a}
C {lab_pin.sym} 1400 5540 0 0 {name=l382 lab=trim_p_coarse}
C {lab_pin.sym} 1440 5510 0 1 {name=l383 lab=head4_a}
C {lab_pin.sym} 1440 5540 0 1 {name=l384 lab=vdd}
T {8 fins coarse: 16 fine fins of current, source on side 0} 1360 5590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 5540 0 0 {name=Nhead4_b model=pmos_slvt nfin=32}
C {lab_pin.sym} 1880 5570 0 1 {name=l385 lab=head4_b}
C {lab_pin.sym} 1840 5540 0 0 {name=l386 lab=select4_b_bar}
C {lab_pin.sym} 1880 5510 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1880 5540 0 1 {name=l388 lab=vdd}
T {32 fins: the same drop in every unit, side 1} 1800 5590 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 5800 0 0 {name=Nsource4_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 120 5830 0 1 {name=l389 lab=drain_b}
C {lab_pin.sym} 80 5800 0 0 {name=l390 lab=trim_p_coarse}
C {lab_pin.sym} 120 5770 0 1 {name=l391 lab=head4_b}
C {lab_pin.sym} 120 5800 0 1 {name=l392 lab=vdd}
T {8 fins coarse: 16 fine fins of current, source on side 1} 40 5850 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 5800 0 0 {name=Nfoot4_a model=nmos_slvt nfin=32}
C {lab_pin.sym} 560 5830 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 520 5800 0 0 {name=l394 lab=select4_b}
C {lab_pin.sym} 560 5770 0 1 {name=l395 lab=foot4_a}
C {lab_pin.sym} 560 5800 0 1 {name=l396 lab=vss}
T {32 fins: the same drop in every unit, side 1} 480 5850 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 5800 0 0 {name=Nsink4_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 1000 5830 0 1 {name=l397 lab=foot4_a}
C {lab_pin.sym} 960 5800 0 0 {name=l398 lab=trim_n_coarse}
C {lab_pin.sym} 1000 5770 0 1 {name=l399 lab=drain_a}
C {lab_pin.sym} 1000 5800 0 1 {name=l400 lab=vss}
T {8 fins coarse: 16 fine fins of current, sink on side 1} 920 5850 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 5800 0 0 {name=Nfoot4_b model=nmos_slvt nfin=32}
C {lab_pin.sym} 1440 5830 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 1400 5800 0 0 {name=l402 lab=select4_a}
C {lab_pin.sym} 1440 5770 0 1 {name=l403 lab=foot4_b}
C {lab_pin.sym} 1440 5800 0 1 {name=l404 lab=vss}
T {32 fins: the same drop in every unit, side 0} 1360 5850 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 5800 0 0 {name=Nsink4_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 1880 5830 0 1 {name=l405 lab=foot4_b}
C {lab_pin.sym} 1840 5800 0 0 {name=l406 lab=trim_n_coarse}
C {lab_pin.sym} 1880 5770 0 1 {name=l407 lab=drain_b}
C {lab_pin.sym} 1880 5800 0 1 {name=l408 lab=vss}
T {8 fins coarse: 16 fine fins of current, sink on side 0} 1800 5850 0 0 0.15 0.15 {}
T {wire loads} 0 6060 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 6090 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 6160 0 0 {name=CW1}
C {lab_pin.sym} 100 6160 0 0 {name=l409 lab=sign_bar}
C {symbols/wire.sym} 300 6160 0 0 {name=CW2}
C {lab_pin.sym} 300 6160 0 0 {name=l410 lab=select0_a_bar}
C {symbols/wire.sym} 500 6160 0 0 {name=CW3}
C {lab_pin.sym} 500 6160 0 0 {name=l411 lab=decode0_a}
C {symbols/wire.sym} 700 6160 0 0 {name=CW4}
C {lab_pin.sym} 700 6160 0 0 {name=l412 lab=select0_a}
C {symbols/wire.sym} 900 6160 0 0 {name=CW5}
C {lab_pin.sym} 900 6160 0 0 {name=l413 lab=select0_b_bar}
C {symbols/wire.sym} 1100 6160 0 0 {name=CW6}
C {lab_pin.sym} 1100 6160 0 0 {name=l414 lab=decode0_b}
C {symbols/wire.sym} 1300 6160 0 0 {name=CW7}
C {lab_pin.sym} 1300 6160 0 0 {name=l415 lab=select0_b}
C {symbols/wire.sym} 1500 6160 0 0 {name=CW8}
C {lab_pin.sym} 1500 6160 0 0 {name=l416 lab=head0_a}
C {symbols/wire.sym} 100 6240 0 0 {name=CW9}
C {lab_pin.sym} 100 6240 0 0 {name=l417 lab=head0_b}
C {symbols/wire.sym} 300 6240 0 0 {name=CW10}
C {lab_pin.sym} 300 6240 0 0 {name=l418 lab=foot0_a}
C {symbols/wire.sym} 500 6240 0 0 {name=CW11}
C {lab_pin.sym} 500 6240 0 0 {name=l419 lab=foot0_b}
C {symbols/wire.sym} 700 6240 0 0 {name=CW12}
C {lab_pin.sym} 700 6240 0 0 {name=l420 lab=select1_a_bar}
C {symbols/wire.sym} 900 6240 0 0 {name=CW13}
C {lab_pin.sym} 900 6240 0 0 {name=l421 lab=decode1_a}
C {symbols/wire.sym} 1100 6240 0 0 {name=CW14}
C {lab_pin.sym} 1100 6240 0 0 {name=l422 lab=select1_a}
C {symbols/wire.sym} 1300 6240 0 0 {name=CW15}
C {lab_pin.sym} 1300 6240 0 0 {name=l423 lab=select1_b_bar}
C {symbols/wire.sym} 1500 6240 0 0 {name=CW16}
C {lab_pin.sym} 1500 6240 0 0 {name=l424 lab=decode1_b}
C {symbols/wire.sym} 100 6320 0 0 {name=CW17}
C {lab_pin.sym} 100 6320 0 0 {name=l425 lab=select1_b}
C {symbols/wire.sym} 300 6320 0 0 {name=CW18}
C {lab_pin.sym} 300 6320 0 0 {name=l426 lab=head1_a}
C {symbols/wire.sym} 500 6320 0 0 {name=CW19}
C {lab_pin.sym} 500 6320 0 0 {name=l427 lab=head1_b}
C {symbols/wire.sym} 700 6320 0 0 {name=CW20}
C {lab_pin.sym} 700 6320 0 0 {name=l428 lab=foot1_a}
C {symbols/wire.sym} 900 6320 0 0 {name=CW21}
C {lab_pin.sym} 900 6320 0 0 {name=l429 lab=foot1_b}
C {symbols/wire.sym} 1100 6320 0 0 {name=CW22}
C {lab_pin.sym} 1100 6320 0 0 {name=l430 lab=select2_a_bar}
C {symbols/wire.sym} 1300 6320 0 0 {name=CW23}
C {lab_pin.sym} 1300 6320 0 0 {name=l431 lab=decode2_a}
C {symbols/wire.sym} 1500 6320 0 0 {name=CW24}
C {lab_pin.sym} 1500 6320 0 0 {name=l432 lab=select2_a}
C {symbols/wire.sym} 100 6400 0 0 {name=CW25}
C {lab_pin.sym} 100 6400 0 0 {name=l433 lab=select2_b_bar}
C {symbols/wire.sym} 300 6400 0 0 {name=CW26}
C {lab_pin.sym} 300 6400 0 0 {name=l434 lab=decode2_b}
C {symbols/wire.sym} 500 6400 0 0 {name=CW27}
C {lab_pin.sym} 500 6400 0 0 {name=l435 lab=select2_b}
C {symbols/wire.sym} 700 6400 0 0 {name=CW28}
C {lab_pin.sym} 700 6400 0 0 {name=l436 lab=head2_a}
C {symbols/wire.sym} 900 6400 0 0 {name=CW29}
C {lab_pin.sym} 900 6400 0 0 {name=l437 lab=head2_b}
C {symbols/wire.sym} 1100 6400 0 0 {name=CW30}
C {lab_pin.sym} 1100 6400 0 0 {name=l438 lab=foot2_a}
C {symbols/wire.sym} 1300 6400 0 0 {name=CW31}
C {lab_pin.sym} 1300 6400 0 0 {name=l439 lab=foot2_b}
C {symbols/wire.sym} 1500 6400 0 0 {name=CW32}
C {lab_pin.sym} 1500 6400 0 0 {name=l440 lab=select3_a_bar}
C {symbols/wire.sym} 100 6480 0 0 {name=CW33}
C {lab_pin.sym} 100 6480 0 0 {name=l441 lab=decode3_a}
C {symbols/wire.sym} 300 6480 0 0 {name=CW34}
C {lab_pin.sym} 300 6480 0 0 {name=l442 lab=select3_a}
C {symbols/wire.sym} 500 6480 0 0 {name=CW35}
C {lab_pin.sym} 500 6480 0 0 {name=l443 lab=select3_b_bar}
C {symbols/wire.sym} 700 6480 0 0 {name=CW36}
C {lab_pin.sym} 700 6480 0 0 {name=l444 lab=decode3_b}
C {symbols/wire.sym} 900 6480 0 0 {name=CW37}
C {lab_pin.sym} 900 6480 0 0 {name=l445 lab=select3_b}
C {symbols/wire.sym} 1100 6480 0 0 {name=CW38}
C {lab_pin.sym} 1100 6480 0 0 {name=l446 lab=head3_a}
C {symbols/wire.sym} 1300 6480 0 0 {name=CW39}
C {lab_pin.sym} 1300 6480 0 0 {name=l447 lab=head3_b}
C {symbols/wire.sym} 1500 6480 0 0 {name=CW40}
C {lab_pin.sym} 1500 6480 0 0 {name=l448 lab=foot3_a}
C {symbols/wire.sym} 100 6560 0 0 {name=CW41}
C {lab_pin.sym} 100 6560 0 0 {name=l449 lab=foot3_b}
C {symbols/wire.sym} 300 6560 0 0 {name=CW42}
C {lab_pin.sym} 300 6560 0 0 {name=l450 lab=select4_a_bar}
C {symbols/wire.sym} 500 6560 0 0 {name=CW43}
C {lab_pin.sym} 500 6560 0 0 {name=l451 lab=decode4_a}
C {symbols/wire.sym} 700 6560 0 0 {name=CW44}
C {lab_pin.sym} 700 6560 0 0 {name=l452 lab=select4_a}
C {symbols/wire.sym} 900 6560 0 0 {name=CW45}
C {lab_pin.sym} 900 6560 0 0 {name=l453 lab=select4_b_bar}
C {symbols/wire.sym} 1100 6560 0 0 {name=CW46}
C {lab_pin.sym} 1100 6560 0 0 {name=l454 lab=decode4_b}
C {symbols/wire.sym} 1300 6560 0 0 {name=CW47}
C {lab_pin.sym} 1300 6560 0 0 {name=l455 lab=select4_b}
C {symbols/wire.sym} 1500 6560 0 0 {name=CW48}
C {lab_pin.sym} 1500 6560 0 0 {name=l456 lab=head4_a}
C {symbols/wire.sym} 100 6640 0 0 {name=CW49}
C {lab_pin.sym} 100 6640 0 0 {name=l457 lab=head4_b}
C {symbols/wire.sym} 300 6640 0 0 {name=CW50}
C {lab_pin.sym} 300 6640 0 0 {name=l458 lab=foot4_a}
C {symbols/wire.sym} 500 6640 0 0 {name=CW51}
C {lab_pin.sym} 500 6640 0 0 {name=l459 lab=foot4_b}
