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
T {bias and is switched in its source, by a head or foot on its bit next to it and a side switch toward} -420 -90 0 0 0.2 0.2 {}
T {the rail, so no switched node moves with the drains and each bit's share of charge is in proportion} -420 -70 0 0 0.2 0.2 {}
T {to its current. With its bit clear each unit floats the same small node on either side, whatever the} -420 -50 0 0 0.2 0.2 {}
T {side bit, and the switches are rvt, so that the side bit moves no charge or leakage between the} -420 -30 0 0 0.2 0.2 {}
T {drains. Bits 0 and 1 run on the fine lines, the rest at four times the current a fin on the coarse} -420 -10 0 0 0.2 0.2 {}
T {lines. The code is the side in trim5 and the magnitude in trim4 to trim0: plus or minus magnitude steps.} -420 10 0 0 0.2 0.2 {}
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
C {symbols/pfet.sym} 100 460 0 0 {name=Nbit0_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 490 0 1 {name=l9 lab=bit0_bar}
C {lab_pin.sym} 80 460 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 460 0 1 {name=l12 lab=vdd}
T {1 fin: static select} 40 510 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 460 0 0 {name=Nbit0_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 490 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 520 460 0 0 {name=l14 lab=trim0}
C {lab_pin.sym} 560 430 0 1 {name=l15 lab=bit0_bar}
C {lab_pin.sym} 560 460 0 1 {name=l16 lab=vss}
T {1 fin: static select} 480 510 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 460 0 0 {name=Nside_source0_a model=pmos_rvt nfin=2}
C {lab_pin.sym} 1000 490 0 1 {name=l17 lab=upper0_a}
C {lab_pin.sym} 960 460 0 0 {name=l18 lab=trim5}
C {lab_pin.sym} 1000 430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 460 0 1 {name=l20 lab=vdd}
T {2 fins rvt: the same drop in every unit, side 0} 920 510 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 460 0 0 {name=Nhead0_a model=pmos_rvt nfin=2}
C {lab_pin.sym} 1440 490 0 1 {name=l21 lab=head0_a}
C {lab_pin.sym} 1400 460 0 0 {name=l22 lab=bit0_bar}
C {lab_pin.sym} 1440 430 0 1 {name=l23 lab=upper0_a}
C {lab_pin.sym} 1440 460 0 1 {name=l24 lab=vdd}
T {2 fins rvt: the same drop in every unit, on with the bit} 1360 510 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 460 0 0 {name=Nsource0_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 490 0 1 {name=l25 lab=drain_a}
C {lab_pin.sym} 1840 460 0 0 {name=l26 lab=trim_p_fine}
C {lab_pin.sym} 1880 430 0 1 {name=l27 lab=head0_a}
C {lab_pin.sym} 1880 460 0 1 {name=l28 lab=vdd}
T {2 fins fine: 1 fine fin of current, source on side 0} 1800 510 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 720 0 0 {name=Nside_source0_b model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 750 0 1 {name=l29 lab=upper0_b}
C {lab_pin.sym} 80 720 0 0 {name=l30 lab=sign_bar}
C {lab_pin.sym} 120 690 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 720 0 1 {name=l32 lab=vdd}
T {2 fins rvt: the same drop in every unit, side 1} 40 770 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 720 0 0 {name=Nhead0_b model=pmos_rvt nfin=2}
C {lab_pin.sym} 560 750 0 1 {name=l33 lab=head0_b}
C {lab_pin.sym} 520 720 0 0 {name=l34 lab=bit0_bar}
C {lab_pin.sym} 560 690 0 1 {name=l35 lab=upper0_b}
C {lab_pin.sym} 560 720 0 1 {name=l36 lab=vdd}
T {2 fins rvt: the same drop in every unit, on with the bit} 480 770 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 720 0 0 {name=Nsource0_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 750 0 1 {name=l37 lab=drain_b}
C {lab_pin.sym} 960 720 0 0 {name=l38 lab=trim_p_fine}
C {lab_pin.sym} 1000 690 0 1 {name=l39 lab=head0_b}
C {lab_pin.sym} 1000 720 0 1 {name=l40 lab=vdd}
T {2 fins fine: 1 fine fin of current, source on side 1} 920 770 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 720 0 0 {name=Nside_sink0_a model=nmos_rvt nfin=2}
C {lab_pin.sym} 1440 750 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1400 720 0 0 {name=l42 lab=trim5}
C {lab_pin.sym} 1440 690 0 1 {name=l43 lab=lower0_a}
C {lab_pin.sym} 1440 720 0 1 {name=l44 lab=vss}
T {2 fins rvt: the same drop in every unit, side 1} 1360 770 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 720 0 0 {name=Nfoot0_a model=nmos_rvt nfin=2}
C {lab_pin.sym} 1880 750 0 1 {name=l45 lab=lower0_a}
C {lab_pin.sym} 1840 720 0 0 {name=l46 lab=trim0}
C {lab_pin.sym} 1880 690 0 1 {name=l47 lab=foot0_a}
C {lab_pin.sym} 1880 720 0 1 {name=l48 lab=vss}
T {2 fins rvt: the same drop in every unit, on with the bit} 1800 770 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 980 0 0 {name=Nsink0_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 1010 0 1 {name=l49 lab=foot0_a}
C {lab_pin.sym} 80 980 0 0 {name=l50 lab=trim_n_fine}
C {lab_pin.sym} 120 950 0 1 {name=l51 lab=drain_a}
C {lab_pin.sym} 120 980 0 1 {name=l52 lab=vss}
T {2 fins fine: 1 fine fin of current, sink on side 1} 40 1030 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 980 0 0 {name=Nside_sink0_b model=nmos_rvt nfin=2}
C {lab_pin.sym} 560 1010 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 980 0 0 {name=l54 lab=sign_bar}
C {lab_pin.sym} 560 950 0 1 {name=l55 lab=lower0_b}
C {lab_pin.sym} 560 980 0 1 {name=l56 lab=vss}
T {2 fins rvt: the same drop in every unit, side 0} 480 1030 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 980 0 0 {name=Nfoot0_b model=nmos_rvt nfin=2}
C {lab_pin.sym} 1000 1010 0 1 {name=l57 lab=lower0_b}
C {lab_pin.sym} 960 980 0 0 {name=l58 lab=trim0}
C {lab_pin.sym} 1000 950 0 1 {name=l59 lab=foot0_b}
C {lab_pin.sym} 1000 980 0 1 {name=l60 lab=vss}
T {2 fins rvt: the same drop in every unit, on with the bit} 920 1030 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 980 0 0 {name=Nsink0_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 1010 0 1 {name=l61 lab=foot0_b}
C {lab_pin.sym} 1400 980 0 0 {name=l62 lab=trim_n_fine}
C {lab_pin.sym} 1440 950 0 1 {name=l63 lab=drain_b}
C {lab_pin.sym} 1440 980 0 1 {name=l64 lab=vss}
T {2 fins fine: 1 fine fin of current, sink on side 0} 1360 1030 0 0 0.15 0.15 {}
T {bit 1, weight 2} 0 1240 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 1340 0 0 {name=Nbit1_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1370 0 1 {name=l65 lab=bit1_bar}
C {lab_pin.sym} 80 1340 0 0 {name=l66 lab=trim1}
C {lab_pin.sym} 120 1310 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 1340 0 1 {name=l68 lab=vdd}
T {1 fin: static select} 40 1390 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1340 0 0 {name=Nbit1_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 1370 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 520 1340 0 0 {name=l70 lab=trim1}
C {lab_pin.sym} 560 1310 0 1 {name=l71 lab=bit1_bar}
C {lab_pin.sym} 560 1340 0 1 {name=l72 lab=vss}
T {1 fin: static select} 480 1390 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1340 0 0 {name=Nside_source1_a model=pmos_rvt nfin=4}
C {lab_pin.sym} 1000 1370 0 1 {name=l73 lab=upper1_a}
C {lab_pin.sym} 960 1340 0 0 {name=l74 lab=trim5}
C {lab_pin.sym} 1000 1310 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1000 1340 0 1 {name=l76 lab=vdd}
T {4 fins rvt: the same drop in every unit, side 0} 920 1390 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1340 0 0 {name=Nhead1_a model=pmos_rvt nfin=4}
C {lab_pin.sym} 1440 1370 0 1 {name=l77 lab=head1_a}
C {lab_pin.sym} 1400 1340 0 0 {name=l78 lab=bit1_bar}
C {lab_pin.sym} 1440 1310 0 1 {name=l79 lab=upper1_a}
C {lab_pin.sym} 1440 1340 0 1 {name=l80 lab=vdd}
T {4 fins rvt: the same drop in every unit, on with the bit} 1360 1390 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1340 0 0 {name=Nsource1_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1880 1370 0 1 {name=l81 lab=drain_a}
C {lab_pin.sym} 1840 1340 0 0 {name=l82 lab=trim_p_fine}
C {lab_pin.sym} 1880 1310 0 1 {name=l83 lab=head1_a}
C {lab_pin.sym} 1880 1340 0 1 {name=l84 lab=vdd}
T {4 fins fine: 2 fine fins of current, source on side 0} 1800 1390 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1600 0 0 {name=Nside_source1_b model=pmos_rvt nfin=4}
C {lab_pin.sym} 120 1630 0 1 {name=l85 lab=upper1_b}
C {lab_pin.sym} 80 1600 0 0 {name=l86 lab=sign_bar}
C {lab_pin.sym} 120 1570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 120 1600 0 1 {name=l88 lab=vdd}
T {4 fins rvt: the same drop in every unit, side 1} 40 1650 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1600 0 0 {name=Nhead1_b model=pmos_rvt nfin=4}
C {lab_pin.sym} 560 1630 0 1 {name=l89 lab=head1_b}
C {lab_pin.sym} 520 1600 0 0 {name=l90 lab=bit1_bar}
C {lab_pin.sym} 560 1570 0 1 {name=l91 lab=upper1_b}
C {lab_pin.sym} 560 1600 0 1 {name=l92 lab=vdd}
T {4 fins rvt: the same drop in every unit, on with the bit} 480 1650 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1600 0 0 {name=Nsource1_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 1630 0 1 {name=l93 lab=drain_b}
C {lab_pin.sym} 960 1600 0 0 {name=l94 lab=trim_p_fine}
C {lab_pin.sym} 1000 1570 0 1 {name=l95 lab=head1_b}
C {lab_pin.sym} 1000 1600 0 1 {name=l96 lab=vdd}
T {4 fins fine: 2 fine fins of current, source on side 1} 920 1650 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1600 0 0 {name=Nside_sink1_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 1440 1630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1400 1600 0 0 {name=l98 lab=trim5}
C {lab_pin.sym} 1440 1570 0 1 {name=l99 lab=lower1_a}
C {lab_pin.sym} 1440 1600 0 1 {name=l100 lab=vss}
T {4 fins rvt: the same drop in every unit, side 1} 1360 1650 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1600 0 0 {name=Nfoot1_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 1880 1630 0 1 {name=l101 lab=lower1_a}
C {lab_pin.sym} 1840 1600 0 0 {name=l102 lab=trim1}
C {lab_pin.sym} 1880 1570 0 1 {name=l103 lab=foot1_a}
C {lab_pin.sym} 1880 1600 0 1 {name=l104 lab=vss}
T {4 fins rvt: the same drop in every unit, on with the bit} 1800 1650 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1860 0 0 {name=Nsink1_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 1890 0 1 {name=l105 lab=foot1_a}
C {lab_pin.sym} 80 1860 0 0 {name=l106 lab=trim_n_fine}
C {lab_pin.sym} 120 1830 0 1 {name=l107 lab=drain_a}
C {lab_pin.sym} 120 1860 0 1 {name=l108 lab=vss}
T {4 fins fine: 2 fine fins of current, sink on side 1} 40 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1860 0 0 {name=Nside_sink1_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 560 1890 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 520 1860 0 0 {name=l110 lab=sign_bar}
C {lab_pin.sym} 560 1830 0 1 {name=l111 lab=lower1_b}
C {lab_pin.sym} 560 1860 0 1 {name=l112 lab=vss}
T {4 fins rvt: the same drop in every unit, side 0} 480 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1860 0 0 {name=Nfoot1_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 1000 1890 0 1 {name=l113 lab=lower1_b}
C {lab_pin.sym} 960 1860 0 0 {name=l114 lab=trim1}
C {lab_pin.sym} 1000 1830 0 1 {name=l115 lab=foot1_b}
C {lab_pin.sym} 1000 1860 0 1 {name=l116 lab=vss}
T {4 fins rvt: the same drop in every unit, on with the bit} 920 1910 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1860 0 0 {name=Nsink1_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1440 1890 0 1 {name=l117 lab=foot1_b}
C {lab_pin.sym} 1400 1860 0 0 {name=l118 lab=trim_n_fine}
C {lab_pin.sym} 1440 1830 0 1 {name=l119 lab=drain_b}
C {lab_pin.sym} 1440 1860 0 1 {name=l120 lab=vss}
T {4 fins fine: 2 fine fins of current, sink on side 0} 1360 1910 0 0 0.15 0.15 {}
T {bit 2, weight 4} 0 2120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 2220 0 0 {name=Nbit2_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2250 0 1 {name=l121 lab=bit2_bar}
C {lab_pin.sym} 80 2220 0 0 {name=l122 lab=trim2}
C {lab_pin.sym} 120 2190 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 120 2220 0 1 {name=l124 lab=vdd}
T {1 fin: static select} 40 2270 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2220 0 0 {name=Nbit2_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2250 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 520 2220 0 0 {name=l126 lab=trim2}
C {lab_pin.sym} 560 2190 0 1 {name=l127 lab=bit2_bar}
C {lab_pin.sym} 560 2220 0 1 {name=l128 lab=vss}
T {1 fin: static select} 480 2270 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2220 0 0 {name=Nside_source2_a model=pmos_rvt nfin=8}
C {lab_pin.sym} 1000 2250 0 1 {name=l129 lab=upper2_a}
C {lab_pin.sym} 960 2220 0 0 {name=l130 lab=trim5}
C {lab_pin.sym} 1000 2190 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1000 2220 0 1 {name=l132 lab=vdd}
T {8 fins rvt: the same drop in every unit, side 0} 920 2270 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2220 0 0 {name=Nhead2_a model=pmos_rvt nfin=8}
C {lab_pin.sym} 1440 2250 0 1 {name=l133 lab=head2_a}
C {lab_pin.sym} 1400 2220 0 0 {name=l134 lab=bit2_bar}
C {lab_pin.sym} 1440 2190 0 1 {name=l135 lab=upper2_a}
C {lab_pin.sym} 1440 2220 0 1 {name=l136 lab=vdd}
T {8 fins rvt: the same drop in every unit, on with the bit} 1360 2270 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2220 0 0 {name=Nsource2_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 2250 0 1 {name=l137 lab=drain_a}
C {lab_pin.sym} 1840 2220 0 0 {name=l138 lab=trim_p_coarse}
C {lab_pin.sym} 1880 2190 0 1 {name=l139 lab=head2_a}
C {lab_pin.sym} 1880 2220 0 1 {name=l140 lab=vdd}
T {2 fins coarse: 4 fine fins of current, source on side 0} 1800 2270 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2480 0 0 {name=Nside_source2_b model=pmos_rvt nfin=8}
C {lab_pin.sym} 120 2510 0 1 {name=l141 lab=upper2_b}
C {lab_pin.sym} 80 2480 0 0 {name=l142 lab=sign_bar}
C {lab_pin.sym} 120 2450 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 120 2480 0 1 {name=l144 lab=vdd}
T {8 fins rvt: the same drop in every unit, side 1} 40 2530 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2480 0 0 {name=Nhead2_b model=pmos_rvt nfin=8}
C {lab_pin.sym} 560 2510 0 1 {name=l145 lab=head2_b}
C {lab_pin.sym} 520 2480 0 0 {name=l146 lab=bit2_bar}
C {lab_pin.sym} 560 2450 0 1 {name=l147 lab=upper2_b}
C {lab_pin.sym} 560 2480 0 1 {name=l148 lab=vdd}
T {8 fins rvt: the same drop in every unit, on with the bit} 480 2530 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2480 0 0 {name=Nsource2_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 2510 0 1 {name=l149 lab=drain_b}
C {lab_pin.sym} 960 2480 0 0 {name=l150 lab=trim_p_coarse}
C {lab_pin.sym} 1000 2450 0 1 {name=l151 lab=head2_b}
C {lab_pin.sym} 1000 2480 0 1 {name=l152 lab=vdd}
T {2 fins coarse: 4 fine fins of current, source on side 1} 920 2530 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2480 0 0 {name=Nside_sink2_a model=nmos_rvt nfin=8}
C {lab_pin.sym} 1440 2510 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1400 2480 0 0 {name=l154 lab=trim5}
C {lab_pin.sym} 1440 2450 0 1 {name=l155 lab=lower2_a}
C {lab_pin.sym} 1440 2480 0 1 {name=l156 lab=vss}
T {8 fins rvt: the same drop in every unit, side 1} 1360 2530 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2480 0 0 {name=Nfoot2_a model=nmos_rvt nfin=8}
C {lab_pin.sym} 1880 2510 0 1 {name=l157 lab=lower2_a}
C {lab_pin.sym} 1840 2480 0 0 {name=l158 lab=trim2}
C {lab_pin.sym} 1880 2450 0 1 {name=l159 lab=foot2_a}
C {lab_pin.sym} 1880 2480 0 1 {name=l160 lab=vss}
T {8 fins rvt: the same drop in every unit, on with the bit} 1800 2530 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 2740 0 0 {name=Nsink2_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 120 2770 0 1 {name=l161 lab=foot2_a}
C {lab_pin.sym} 80 2740 0 0 {name=l162 lab=trim_n_coarse}
C {lab_pin.sym} 120 2710 0 1 {name=l163 lab=drain_a}
C {lab_pin.sym} 120 2740 0 1 {name=l164 lab=vss}
T {2 fins coarse: 4 fine fins of current, sink on side 1} 40 2790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2740 0 0 {name=Nside_sink2_b model=nmos_rvt nfin=8}
C {lab_pin.sym} 560 2770 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 520 2740 0 0 {name=l166 lab=sign_bar}
C {lab_pin.sym} 560 2710 0 1 {name=l167 lab=lower2_b}
C {lab_pin.sym} 560 2740 0 1 {name=l168 lab=vss}
T {8 fins rvt: the same drop in every unit, side 0} 480 2790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2740 0 0 {name=Nfoot2_b model=nmos_rvt nfin=8}
C {lab_pin.sym} 1000 2770 0 1 {name=l169 lab=lower2_b}
C {lab_pin.sym} 960 2740 0 0 {name=l170 lab=trim2}
C {lab_pin.sym} 1000 2710 0 1 {name=l171 lab=foot2_b}
C {lab_pin.sym} 1000 2740 0 1 {name=l172 lab=vss}
T {8 fins rvt: the same drop in every unit, on with the bit} 920 2790 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2740 0 0 {name=Nsink2_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 2770 0 1 {name=l173 lab=foot2_b}
C {lab_pin.sym} 1400 2740 0 0 {name=l174 lab=trim_n_coarse}
C {lab_pin.sym} 1440 2710 0 1 {name=l175 lab=drain_b}
C {lab_pin.sym} 1440 2740 0 1 {name=l176 lab=vss}
T {2 fins coarse: 4 fine fins of current, sink on side 0} 1360 2790 0 0 0.15 0.15 {}
T {bit 3, weight 8} 0 3000 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 3100 0 0 {name=Nbit3_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 3130 0 1 {name=l177 lab=bit3_bar}
C {lab_pin.sym} 80 3100 0 0 {name=l178 lab=trim3}
C {lab_pin.sym} 120 3070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 120 3100 0 1 {name=l180 lab=vdd}
T {1 fin: static select} 40 3150 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3100 0 0 {name=Nbit3_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 3130 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 520 3100 0 0 {name=l182 lab=trim3}
C {lab_pin.sym} 560 3070 0 1 {name=l183 lab=bit3_bar}
C {lab_pin.sym} 560 3100 0 1 {name=l184 lab=vss}
T {1 fin: static select} 480 3150 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3100 0 0 {name=Nside_source3_a model=pmos_rvt nfin=16}
C {lab_pin.sym} 1000 3130 0 1 {name=l185 lab=upper3_a}
C {lab_pin.sym} 960 3100 0 0 {name=l186 lab=trim5}
C {lab_pin.sym} 1000 3070 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1000 3100 0 1 {name=l188 lab=vdd}
T {16 fins rvt: the same drop in every unit, side 0} 920 3150 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 3100 0 0 {name=Nhead3_a model=pmos_rvt nfin=16}
C {lab_pin.sym} 1440 3130 0 1 {name=l189 lab=head3_a}
C {lab_pin.sym} 1400 3100 0 0 {name=l190 lab=bit3_bar}
C {lab_pin.sym} 1440 3070 0 1 {name=l191 lab=upper3_a}
C {lab_pin.sym} 1440 3100 0 1 {name=l192 lab=vdd}
T {16 fins rvt: the same drop in every unit, on with the bit} 1360 3150 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3100 0 0 {name=Nsource3_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1880 3130 0 1 {name=l193 lab=drain_a}
C {lab_pin.sym} 1840 3100 0 0 {name=l194 lab=trim_p_coarse}
C {lab_pin.sym} 1880 3070 0 1 {name=l195 lab=head3_a}
C {lab_pin.sym} 1880 3100 0 1 {name=l196 lab=vdd}
T {4 fins coarse: 8 fine fins of current, source on side 0} 1800 3150 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 3360 0 0 {name=Nside_source3_b model=pmos_rvt nfin=16}
C {lab_pin.sym} 120 3390 0 1 {name=l197 lab=upper3_b}
C {lab_pin.sym} 80 3360 0 0 {name=l198 lab=sign_bar}
C {lab_pin.sym} 120 3330 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 120 3360 0 1 {name=l200 lab=vdd}
T {16 fins rvt: the same drop in every unit, side 1} 40 3410 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3360 0 0 {name=Nhead3_b model=pmos_rvt nfin=16}
C {lab_pin.sym} 560 3390 0 1 {name=l201 lab=head3_b}
C {lab_pin.sym} 520 3360 0 0 {name=l202 lab=bit3_bar}
C {lab_pin.sym} 560 3330 0 1 {name=l203 lab=upper3_b}
C {lab_pin.sym} 560 3360 0 1 {name=l204 lab=vdd}
T {16 fins rvt: the same drop in every unit, on with the bit} 480 3410 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3360 0 0 {name=Nsource3_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 3390 0 1 {name=l205 lab=drain_b}
C {lab_pin.sym} 960 3360 0 0 {name=l206 lab=trim_p_coarse}
C {lab_pin.sym} 1000 3330 0 1 {name=l207 lab=head3_b}
C {lab_pin.sym} 1000 3360 0 1 {name=l208 lab=vdd}
T {4 fins coarse: 8 fine fins of current, source on side 1} 920 3410 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3360 0 0 {name=Nside_sink3_a model=nmos_rvt nfin=16}
C {lab_pin.sym} 1440 3390 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1400 3360 0 0 {name=l210 lab=trim5}
C {lab_pin.sym} 1440 3330 0 1 {name=l211 lab=lower3_a}
C {lab_pin.sym} 1440 3360 0 1 {name=l212 lab=vss}
T {16 fins rvt: the same drop in every unit, side 1} 1360 3410 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 3360 0 0 {name=Nfoot3_a model=nmos_rvt nfin=16}
C {lab_pin.sym} 1880 3390 0 1 {name=l213 lab=lower3_a}
C {lab_pin.sym} 1840 3360 0 0 {name=l214 lab=trim3}
C {lab_pin.sym} 1880 3330 0 1 {name=l215 lab=foot3_a}
C {lab_pin.sym} 1880 3360 0 1 {name=l216 lab=vss}
T {16 fins rvt: the same drop in every unit, on with the bit} 1800 3410 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 3620 0 0 {name=Nsink3_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 3650 0 1 {name=l217 lab=foot3_a}
C {lab_pin.sym} 80 3620 0 0 {name=l218 lab=trim_n_coarse}
C {lab_pin.sym} 120 3590 0 1 {name=l219 lab=drain_a}
C {lab_pin.sym} 120 3620 0 1 {name=l220 lab=vss}
T {4 fins coarse: 8 fine fins of current, sink on side 1} 40 3670 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3620 0 0 {name=Nside_sink3_b model=nmos_rvt nfin=16}
C {lab_pin.sym} 560 3650 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 520 3620 0 0 {name=l222 lab=sign_bar}
C {lab_pin.sym} 560 3590 0 1 {name=l223 lab=lower3_b}
C {lab_pin.sym} 560 3620 0 1 {name=l224 lab=vss}
T {16 fins rvt: the same drop in every unit, side 0} 480 3670 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3620 0 0 {name=Nfoot3_b model=nmos_rvt nfin=16}
C {lab_pin.sym} 1000 3650 0 1 {name=l225 lab=lower3_b}
C {lab_pin.sym} 960 3620 0 0 {name=l226 lab=trim3}
C {lab_pin.sym} 1000 3590 0 1 {name=l227 lab=foot3_b}
C {lab_pin.sym} 1000 3620 0 1 {name=l228 lab=vss}
T {16 fins rvt: the same drop in every unit, on with the bit} 920 3670 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3620 0 0 {name=Nsink3_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1440 3650 0 1 {name=l229 lab=foot3_b}
C {lab_pin.sym} 1400 3620 0 0 {name=l230 lab=trim_n_coarse}
C {lab_pin.sym} 1440 3590 0 1 {name=l231 lab=drain_b}
C {lab_pin.sym} 1440 3620 0 1 {name=l232 lab=vss}
T {4 fins coarse: 8 fine fins of current, sink on side 0} 1360 3670 0 0 0.15 0.15 {}
T {bit 4, weight 16} 0 3880 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 3980 0 0 {name=Nbit4_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 4010 0 1 {name=l233 lab=bit4_bar}
C {lab_pin.sym} 80 3980 0 0 {name=l234 lab=trim4}
C {lab_pin.sym} 120 3950 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 120 3980 0 1 {name=l236 lab=vdd}
T {1 fin: static select} 40 4030 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3980 0 0 {name=Nbit4_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 4010 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 520 3980 0 0 {name=l238 lab=trim4}
C {lab_pin.sym} 560 3950 0 1 {name=l239 lab=bit4_bar}
C {lab_pin.sym} 560 3980 0 1 {name=l240 lab=vss}
T {1 fin: static select} 480 4030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3980 0 0 {name=Nside_source4_a model=pmos_rvt nfin=32}
C {lab_pin.sym} 1000 4010 0 1 {name=l241 lab=upper4_a}
C {lab_pin.sym} 960 3980 0 0 {name=l242 lab=trim5}
C {lab_pin.sym} 1000 3950 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1000 3980 0 1 {name=l244 lab=vdd}
T {32 fins rvt: the same drop in every unit, side 0} 920 4030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 3980 0 0 {name=Nhead4_a model=pmos_rvt nfin=32}
C {lab_pin.sym} 1440 4010 0 1 {name=l245 lab=head4_a}
C {lab_pin.sym} 1400 3980 0 0 {name=l246 lab=bit4_bar}
C {lab_pin.sym} 1440 3950 0 1 {name=l247 lab=upper4_a}
C {lab_pin.sym} 1440 3980 0 1 {name=l248 lab=vdd}
T {32 fins rvt: the same drop in every unit, on with the bit} 1360 4030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3980 0 0 {name=Nsource4_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1880 4010 0 1 {name=l249 lab=drain_a}
C {lab_pin.sym} 1840 3980 0 0 {name=l250 lab=trim_p_coarse}
C {lab_pin.sym} 1880 3950 0 1 {name=l251 lab=head4_a}
C {lab_pin.sym} 1880 3980 0 1 {name=l252 lab=vdd}
T {8 fins coarse: 16 fine fins of current, source on side 0} 1800 4030 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 4240 0 0 {name=Nside_source4_b model=pmos_rvt nfin=32}
C {lab_pin.sym} 120 4270 0 1 {name=l253 lab=upper4_b}
C {lab_pin.sym} 80 4240 0 0 {name=l254 lab=sign_bar}
C {lab_pin.sym} 120 4210 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 120 4240 0 1 {name=l256 lab=vdd}
T {32 fins rvt: the same drop in every unit, side 1} 40 4290 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 4240 0 0 {name=Nhead4_b model=pmos_rvt nfin=32}
C {lab_pin.sym} 560 4270 0 1 {name=l257 lab=head4_b}
C {lab_pin.sym} 520 4240 0 0 {name=l258 lab=bit4_bar}
C {lab_pin.sym} 560 4210 0 1 {name=l259 lab=upper4_b}
C {lab_pin.sym} 560 4240 0 1 {name=l260 lab=vdd}
T {32 fins rvt: the same drop in every unit, on with the bit} 480 4290 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 4240 0 0 {name=Nsource4_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 4270 0 1 {name=l261 lab=drain_b}
C {lab_pin.sym} 960 4240 0 0 {name=l262 lab=trim_p_coarse}
C {lab_pin.sym} 1000 4210 0 1 {name=l263 lab=head4_b}
C {lab_pin.sym} 1000 4240 0 1 {name=l264 lab=vdd}
T {8 fins coarse: 16 fine fins of current, source on side 1} 920 4290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4240 0 0 {name=Nside_sink4_a model=nmos_rvt nfin=32}
C {lab_pin.sym} 1440 4270 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1400 4240 0 0 {name=l266 lab=trim5}
C {lab_pin.sym} 1440 4210 0 1 {name=l267 lab=lower4_a}
C {lab_pin.sym} 1440 4240 0 1 {name=l268 lab=vss}
T {32 fins rvt: the same drop in every unit, side 1} 1360 4290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 4240 0 0 {name=Nfoot4_a model=nmos_rvt nfin=32}
C {lab_pin.sym} 1880 4270 0 1 {name=l269 lab=lower4_a}
C {lab_pin.sym} 1840 4240 0 0 {name=l270 lab=trim4}
C {lab_pin.sym} 1880 4210 0 1 {name=l271 lab=foot4_a}
C {lab_pin.sym} 1880 4240 0 1 {name=l272 lab=vss}
T {32 fins rvt: the same drop in every unit, on with the bit} 1800 4290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 4500 0 0 {name=Nsink4_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 120 4530 0 1 {name=l273 lab=foot4_a}
C {lab_pin.sym} 80 4500 0 0 {name=l274 lab=trim_n_coarse}
C {lab_pin.sym} 120 4470 0 1 {name=l275 lab=drain_a}
C {lab_pin.sym} 120 4500 0 1 {name=l276 lab=vss}
T {8 fins coarse: 16 fine fins of current, sink on side 1} 40 4550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4500 0 0 {name=Nside_sink4_b model=nmos_rvt nfin=32}
C {lab_pin.sym} 560 4530 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 520 4500 0 0 {name=l278 lab=sign_bar}
C {lab_pin.sym} 560 4470 0 1 {name=l279 lab=lower4_b}
C {lab_pin.sym} 560 4500 0 1 {name=l280 lab=vss}
T {32 fins rvt: the same drop in every unit, side 0} 480 4550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 4500 0 0 {name=Nfoot4_b model=nmos_rvt nfin=32}
C {lab_pin.sym} 1000 4530 0 1 {name=l281 lab=lower4_b}
C {lab_pin.sym} 960 4500 0 0 {name=l282 lab=trim4}
C {lab_pin.sym} 1000 4470 0 1 {name=l283 lab=foot4_b}
C {lab_pin.sym} 1000 4500 0 1 {name=l284 lab=vss}
T {32 fins rvt: the same drop in every unit, on with the bit} 920 4550 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 4500 0 0 {name=Nsink4_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 1440 4530 0 1 {name=l285 lab=foot4_b}
C {lab_pin.sym} 1400 4500 0 0 {name=l286 lab=trim_n_coarse}
C {lab_pin.sym} 1440 4470 0 1 {name=l287 lab=drain_b}
C {lab_pin.sym} 1440 4500 0 1 {name=l288 lab=vss}
T {8 fins coarse: 16 fine fins of current, sink on side 0} 1360 4550 0 0 0.15 0.15 {}
T {wire loads} 0 4760 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 4790 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 4860 0 0 {name=CW1}
C {lab_pin.sym} 100 4860 0 0 {name=l289 lab=sign_bar}
C {symbols/wire.sym} 300 4860 0 0 {name=CW2}
C {lab_pin.sym} 300 4860 0 0 {name=l290 lab=bit0_bar}
C {symbols/wire.sym} 500 4860 0 0 {name=CW3}
C {lab_pin.sym} 500 4860 0 0 {name=l291 lab=upper0_a}
C {symbols/wire.sym} 700 4860 0 0 {name=CW4}
C {lab_pin.sym} 700 4860 0 0 {name=l292 lab=head0_a}
C {symbols/wire.sym} 900 4860 0 0 {name=CW5}
C {lab_pin.sym} 900 4860 0 0 {name=l293 lab=upper0_b}
C {symbols/wire.sym} 1100 4860 0 0 {name=CW6}
C {lab_pin.sym} 1100 4860 0 0 {name=l294 lab=head0_b}
C {symbols/wire.sym} 1300 4860 0 0 {name=CW7}
C {lab_pin.sym} 1300 4860 0 0 {name=l295 lab=lower0_a}
C {symbols/wire.sym} 1500 4860 0 0 {name=CW8}
C {lab_pin.sym} 1500 4860 0 0 {name=l296 lab=foot0_a}
C {symbols/wire.sym} 100 4940 0 0 {name=CW9}
C {lab_pin.sym} 100 4940 0 0 {name=l297 lab=lower0_b}
C {symbols/wire.sym} 300 4940 0 0 {name=CW10}
C {lab_pin.sym} 300 4940 0 0 {name=l298 lab=foot0_b}
C {symbols/wire.sym} 500 4940 0 0 {name=CW11}
C {lab_pin.sym} 500 4940 0 0 {name=l299 lab=bit1_bar}
C {symbols/wire.sym} 700 4940 0 0 {name=CW12}
C {lab_pin.sym} 700 4940 0 0 {name=l300 lab=upper1_a}
C {symbols/wire.sym} 900 4940 0 0 {name=CW13}
C {lab_pin.sym} 900 4940 0 0 {name=l301 lab=head1_a}
C {symbols/wire.sym} 1100 4940 0 0 {name=CW14}
C {lab_pin.sym} 1100 4940 0 0 {name=l302 lab=upper1_b}
C {symbols/wire.sym} 1300 4940 0 0 {name=CW15}
C {lab_pin.sym} 1300 4940 0 0 {name=l303 lab=head1_b}
C {symbols/wire.sym} 1500 4940 0 0 {name=CW16}
C {lab_pin.sym} 1500 4940 0 0 {name=l304 lab=lower1_a}
C {symbols/wire.sym} 100 5020 0 0 {name=CW17}
C {lab_pin.sym} 100 5020 0 0 {name=l305 lab=foot1_a}
C {symbols/wire.sym} 300 5020 0 0 {name=CW18}
C {lab_pin.sym} 300 5020 0 0 {name=l306 lab=lower1_b}
C {symbols/wire.sym} 500 5020 0 0 {name=CW19}
C {lab_pin.sym} 500 5020 0 0 {name=l307 lab=foot1_b}
C {symbols/wire.sym} 700 5020 0 0 {name=CW20}
C {lab_pin.sym} 700 5020 0 0 {name=l308 lab=bit2_bar}
C {symbols/wire.sym} 900 5020 0 0 {name=CW21}
C {lab_pin.sym} 900 5020 0 0 {name=l309 lab=upper2_a}
C {symbols/wire.sym} 1100 5020 0 0 {name=CW22}
C {lab_pin.sym} 1100 5020 0 0 {name=l310 lab=head2_a}
C {symbols/wire.sym} 1300 5020 0 0 {name=CW23}
C {lab_pin.sym} 1300 5020 0 0 {name=l311 lab=upper2_b}
C {symbols/wire.sym} 1500 5020 0 0 {name=CW24}
C {lab_pin.sym} 1500 5020 0 0 {name=l312 lab=head2_b}
C {symbols/wire.sym} 100 5100 0 0 {name=CW25}
C {lab_pin.sym} 100 5100 0 0 {name=l313 lab=lower2_a}
C {symbols/wire.sym} 300 5100 0 0 {name=CW26}
C {lab_pin.sym} 300 5100 0 0 {name=l314 lab=foot2_a}
C {symbols/wire.sym} 500 5100 0 0 {name=CW27}
C {lab_pin.sym} 500 5100 0 0 {name=l315 lab=lower2_b}
C {symbols/wire.sym} 700 5100 0 0 {name=CW28}
C {lab_pin.sym} 700 5100 0 0 {name=l316 lab=foot2_b}
C {symbols/wire.sym} 900 5100 0 0 {name=CW29}
C {lab_pin.sym} 900 5100 0 0 {name=l317 lab=bit3_bar}
C {symbols/wire.sym} 1100 5100 0 0 {name=CW30}
C {lab_pin.sym} 1100 5100 0 0 {name=l318 lab=upper3_a}
C {symbols/wire.sym} 1300 5100 0 0 {name=CW31}
C {lab_pin.sym} 1300 5100 0 0 {name=l319 lab=head3_a}
C {symbols/wire.sym} 1500 5100 0 0 {name=CW32}
C {lab_pin.sym} 1500 5100 0 0 {name=l320 lab=upper3_b}
C {symbols/wire.sym} 100 5180 0 0 {name=CW33}
C {lab_pin.sym} 100 5180 0 0 {name=l321 lab=head3_b}
C {symbols/wire.sym} 300 5180 0 0 {name=CW34}
C {lab_pin.sym} 300 5180 0 0 {name=l322 lab=lower3_a}
C {symbols/wire.sym} 500 5180 0 0 {name=CW35}
C {lab_pin.sym} 500 5180 0 0 {name=l323 lab=foot3_a}
C {symbols/wire.sym} 700 5180 0 0 {name=CW36}
C {lab_pin.sym} 700 5180 0 0 {name=l324 lab=lower3_b}
C {symbols/wire.sym} 900 5180 0 0 {name=CW37}
C {lab_pin.sym} 900 5180 0 0 {name=l325 lab=foot3_b}
C {symbols/wire.sym} 1100 5180 0 0 {name=CW38}
C {lab_pin.sym} 1100 5180 0 0 {name=l326 lab=bit4_bar}
C {symbols/wire.sym} 1300 5180 0 0 {name=CW39}
C {lab_pin.sym} 1300 5180 0 0 {name=l327 lab=upper4_a}
C {symbols/wire.sym} 1500 5180 0 0 {name=CW40}
C {lab_pin.sym} 1500 5180 0 0 {name=l328 lab=head4_a}
C {symbols/wire.sym} 100 5260 0 0 {name=CW41}
C {lab_pin.sym} 100 5260 0 0 {name=l329 lab=upper4_b}
C {symbols/wire.sym} 300 5260 0 0 {name=CW42}
C {lab_pin.sym} 300 5260 0 0 {name=l330 lab=head4_b}
C {symbols/wire.sym} 500 5260 0 0 {name=CW43}
C {lab_pin.sym} 500 5260 0 0 {name=l331 lab=lower4_a}
C {symbols/wire.sym} 700 5260 0 0 {name=CW44}
C {lab_pin.sym} 700 5260 0 0 {name=l332 lab=foot4_a}
C {symbols/wire.sym} 900 5260 0 0 {name=CW45}
C {lab_pin.sym} 900 5260 0 0 {name=l333 lab=lower4_b}
C {symbols/wire.sym} 1100 5260 0 0 {name=CW46}
C {lab_pin.sym} 1100 5260 0 0 {name=l334 lab=foot4_b}
