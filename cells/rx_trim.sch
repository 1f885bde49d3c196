v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset trim of one integrator} -420 -200 0 0 0.4 0.4 {}
T {Every unit sits on a drain with its gate at a trim bias and is switched in its source, so no switched} -420 -150 0 0 0.2 0.2 {}
T {node moves with the drains and each bit's share of charge is in proportion to its current. Bits 0 and 1} -420 -130 0 0 0.2 0.2 {}
T {run on the fine lines, the rest at four times the current a fin on the coarse lines, which keeps the} -420 -110 0 0 0.2 0.2 {}
T {drains light. A set bit sends its current toward drain_a (source into it, sink on drain_b), and trim5} -420 -90 0 0 0.2 0.2 {}
T {sends the sign unit, worth 32 fine fins, toward drain_b. The code is the side in trim5 and the magnitude,} -420 -70 0 0 0.2 0.2 {}
T {inverted when the side is set, in trim4 to trim0: plus or minus (magnitude + 1/2) steps.} -420 -50 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trim0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim_p_fine}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim_n_fine}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim_p_coarse}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim_n_coarse}
C {iopin.sym} -400 400 0 0 {name=p11 lab=drain_a}
C {iopin.sym} -400 440 0 0 {name=p12 lab=drain_b}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
T {sign} 0 -10 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 90 0 0 {name=Nsign_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=sign_bar}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=trim5}
C {lab_pin.sym} 120 60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {1 fin: static select} 40 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 90 0 0 {name=Nsign_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 60 0 1 {name=l5 lab=sign_bar}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=trim5}
C {lab_pin.sym} 560 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 90 0 1 {name=l8 lab=vss}
T {1 fin: static select} 480 140 0 0 0.15 0.15 {}
T {magnitude bits} 0 250 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 350 0 0 {name=Nbit0_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 380 0 1 {name=l9 lab=bit0_bar}
C {lab_pin.sym} 80 350 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 120 320 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 350 0 1 {name=l12 lab=vdd}
T {1 fin: static select} 40 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 350 0 0 {name=Nbit0_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 320 0 1 {name=l13 lab=bit0_bar}
C {lab_pin.sym} 520 350 0 0 {name=l14 lab=trim0}
C {lab_pin.sym} 560 380 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 560 350 0 1 {name=l16 lab=vss}
T {1 fin: static select} 480 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 350 0 0 {name=Nsource0_a model=pmos_slvt nfin=1}
C {lab_pin.sym} 1000 380 0 1 {name=l17 lab=drain_a}
C {lab_pin.sym} 960 350 0 0 {name=l18 lab=trim_p_fine}
C {lab_pin.sym} 1000 320 0 1 {name=l19 lab=head0_a}
C {lab_pin.sym} 1000 350 0 1 {name=l20 lab=vdd}
T {1 fin fine: bit 0 of the source} 920 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 350 0 0 {name=Nhead0_a model=pmos_slvt nfin=1}
C {lab_pin.sym} 1440 380 0 1 {name=l21 lab=head0_a}
C {lab_pin.sym} 1400 350 0 0 {name=l22 lab=bit0_bar}
C {lab_pin.sym} 1440 320 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1440 350 0 1 {name=l24 lab=vdd}
T {1 fin: the same drop in every unit} 1360 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 350 0 0 {name=Nsource0_b model=pmos_slvt nfin=1}
C {lab_pin.sym} 1880 380 0 1 {name=l25 lab=drain_b}
C {lab_pin.sym} 1840 350 0 0 {name=l26 lab=trim_p_fine}
C {lab_pin.sym} 1880 320 0 1 {name=l27 lab=head0_b}
C {lab_pin.sym} 1880 350 0 1 {name=l28 lab=vdd}
T {1 fin fine: bit 0 of the source} 1800 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 610 0 0 {name=Nhead0_b model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 640 0 1 {name=l29 lab=head0_b}
C {lab_pin.sym} 80 610 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 120 580 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l32 lab=vdd}
T {1 fin: the same drop in every unit} 40 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 610 0 0 {name=Nsink0_a model=nmos_slvt nfin=1}
C {lab_pin.sym} 560 580 0 1 {name=l33 lab=drain_a}
C {lab_pin.sym} 520 610 0 0 {name=l34 lab=trim_n_fine}
C {lab_pin.sym} 560 640 0 1 {name=l35 lab=foot0_a}
C {lab_pin.sym} 560 610 0 1 {name=l36 lab=vss}
T {1 fin fine: bit 0 of the sink} 480 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 610 0 0 {name=Nfoot0_a model=nmos_slvt nfin=1}
C {lab_pin.sym} 1000 580 0 1 {name=l37 lab=foot0_a}
C {lab_pin.sym} 960 610 0 0 {name=l38 lab=bit0_bar}
C {lab_pin.sym} 1000 640 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 610 0 1 {name=l40 lab=vss}
T {1 fin: the same drop in every unit} 920 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 610 0 0 {name=Nsink0_b model=nmos_slvt nfin=1}
C {lab_pin.sym} 1440 580 0 1 {name=l41 lab=drain_b}
C {lab_pin.sym} 1400 610 0 0 {name=l42 lab=trim_n_fine}
C {lab_pin.sym} 1440 640 0 1 {name=l43 lab=foot0_b}
C {lab_pin.sym} 1440 610 0 1 {name=l44 lab=vss}
T {1 fin fine: bit 0 of the sink} 1360 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 610 0 0 {name=Nfoot0_b model=nmos_slvt nfin=1}
C {lab_pin.sym} 1880 580 0 1 {name=l45 lab=foot0_b}
C {lab_pin.sym} 1840 610 0 0 {name=l46 lab=trim0}
C {lab_pin.sym} 1880 640 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1880 610 0 1 {name=l48 lab=vss}
T {1 fin: the same drop in every unit} 1800 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 870 0 0 {name=Nbit1_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 900 0 1 {name=l49 lab=bit1_bar}
C {lab_pin.sym} 80 870 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 120 840 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 870 0 1 {name=l52 lab=vdd}
T {1 fin: static select} 40 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 870 0 0 {name=Nbit1_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 840 0 1 {name=l53 lab=bit1_bar}
C {lab_pin.sym} 520 870 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 560 900 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 560 870 0 1 {name=l56 lab=vss}
T {1 fin: static select} 480 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 870 0 0 {name=Nsource1_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 900 0 1 {name=l57 lab=drain_a}
C {lab_pin.sym} 960 870 0 0 {name=l58 lab=trim_p_fine}
C {lab_pin.sym} 1000 840 0 1 {name=l59 lab=head1_a}
C {lab_pin.sym} 1000 870 0 1 {name=l60 lab=vdd}
T {2 fins fine: bit 1 of the source} 920 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 870 0 0 {name=Nhead1_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1440 900 0 1 {name=l61 lab=head1_a}
C {lab_pin.sym} 1400 870 0 0 {name=l62 lab=bit1_bar}
C {lab_pin.sym} 1440 840 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1440 870 0 1 {name=l64 lab=vdd}
T {2 fins: the same drop in every unit} 1360 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 870 0 0 {name=Nsource1_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 900 0 1 {name=l65 lab=drain_b}
C {lab_pin.sym} 1840 870 0 0 {name=l66 lab=trim_p_fine}
C {lab_pin.sym} 1880 840 0 1 {name=l67 lab=head1_b}
C {lab_pin.sym} 1880 870 0 1 {name=l68 lab=vdd}
T {2 fins fine: bit 1 of the source} 1800 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1130 0 0 {name=Nhead1_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 1160 0 1 {name=l69 lab=head1_b}
C {lab_pin.sym} 80 1130 0 0 {name=l70 lab=trim1}
C {lab_pin.sym} 120 1100 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 120 1130 0 1 {name=l72 lab=vdd}
T {2 fins: the same drop in every unit} 40 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1130 0 0 {name=Nsink1_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 1100 0 1 {name=l73 lab=drain_a}
C {lab_pin.sym} 520 1130 0 0 {name=l74 lab=trim_n_fine}
C {lab_pin.sym} 560 1160 0 1 {name=l75 lab=foot1_a}
C {lab_pin.sym} 560 1130 0 1 {name=l76 lab=vss}
T {2 fins fine: bit 1 of the sink} 480 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1130 0 0 {name=Nfoot1_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 1100 0 1 {name=l77 lab=foot1_a}
C {lab_pin.sym} 960 1130 0 0 {name=l78 lab=bit1_bar}
C {lab_pin.sym} 1000 1160 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1000 1130 0 1 {name=l80 lab=vss}
T {2 fins: the same drop in every unit} 920 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1130 0 0 {name=Nsink1_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 1100 0 1 {name=l81 lab=drain_b}
C {lab_pin.sym} 1400 1130 0 0 {name=l82 lab=trim_n_fine}
C {lab_pin.sym} 1440 1160 0 1 {name=l83 lab=foot1_b}
C {lab_pin.sym} 1440 1130 0 1 {name=l84 lab=vss}
T {2 fins fine: bit 1 of the sink} 1360 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1130 0 0 {name=Nfoot1_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 1100 0 1 {name=l85 lab=foot1_b}
C {lab_pin.sym} 1840 1130 0 0 {name=l86 lab=trim1}
C {lab_pin.sym} 1880 1160 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1880 1130 0 1 {name=l88 lab=vss}
T {2 fins: the same drop in every unit} 1800 1180 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1390 0 0 {name=Nbit2_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1420 0 1 {name=l89 lab=bit2_bar}
C {lab_pin.sym} 80 1390 0 0 {name=l90 lab=trim2}
C {lab_pin.sym} 120 1360 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1390 0 1 {name=l92 lab=vdd}
T {1 fin: static select} 40 1440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1390 0 0 {name=Nbit2_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 1360 0 1 {name=l93 lab=bit2_bar}
C {lab_pin.sym} 520 1390 0 0 {name=l94 lab=trim2}
C {lab_pin.sym} 560 1420 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 560 1390 0 1 {name=l96 lab=vss}
T {1 fin: static select} 480 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1390 0 0 {name=Nsource2_a model=pmos_slvt nfin=1}
C {lab_pin.sym} 1000 1420 0 1 {name=l97 lab=drain_a}
C {lab_pin.sym} 960 1390 0 0 {name=l98 lab=trim_p_coarse}
C {lab_pin.sym} 1000 1360 0 1 {name=l99 lab=head2_a}
C {lab_pin.sym} 1000 1390 0 1 {name=l100 lab=vdd}
T {1 fin coarse: bit 2 of the source} 920 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1390 0 0 {name=Nhead2_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 1420 0 1 {name=l101 lab=head2_a}
C {lab_pin.sym} 1400 1390 0 0 {name=l102 lab=bit2_bar}
C {lab_pin.sym} 1440 1360 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1440 1390 0 1 {name=l104 lab=vdd}
T {4 fins: the same drop in every unit} 1360 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1390 0 0 {name=Nsource2_b model=pmos_slvt nfin=1}
C {lab_pin.sym} 1880 1420 0 1 {name=l105 lab=drain_b}
C {lab_pin.sym} 1840 1390 0 0 {name=l106 lab=trim_p_coarse}
C {lab_pin.sym} 1880 1360 0 1 {name=l107 lab=head2_b}
C {lab_pin.sym} 1880 1390 0 1 {name=l108 lab=vdd}
T {1 fin coarse: bit 2 of the source} 1800 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1650 0 0 {name=Nhead2_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 1680 0 1 {name=l109 lab=head2_b}
C {lab_pin.sym} 80 1650 0 0 {name=l110 lab=trim2}
C {lab_pin.sym} 120 1620 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 120 1650 0 1 {name=l112 lab=vdd}
T {4 fins: the same drop in every unit} 40 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1650 0 0 {name=Nsink2_a model=nmos_slvt nfin=1}
C {lab_pin.sym} 560 1620 0 1 {name=l113 lab=drain_a}
C {lab_pin.sym} 520 1650 0 0 {name=l114 lab=trim_n_coarse}
C {lab_pin.sym} 560 1680 0 1 {name=l115 lab=foot2_a}
C {lab_pin.sym} 560 1650 0 1 {name=l116 lab=vss}
T {1 fin coarse: bit 2 of the sink} 480 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1650 0 0 {name=Nfoot2_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 1620 0 1 {name=l117 lab=foot2_a}
C {lab_pin.sym} 960 1650 0 0 {name=l118 lab=bit2_bar}
C {lab_pin.sym} 1000 1680 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1000 1650 0 1 {name=l120 lab=vss}
T {4 fins: the same drop in every unit} 920 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1650 0 0 {name=Nsink2_b model=nmos_slvt nfin=1}
C {lab_pin.sym} 1440 1620 0 1 {name=l121 lab=drain_b}
C {lab_pin.sym} 1400 1650 0 0 {name=l122 lab=trim_n_coarse}
C {lab_pin.sym} 1440 1680 0 1 {name=l123 lab=foot2_b}
C {lab_pin.sym} 1440 1650 0 1 {name=l124 lab=vss}
T {1 fin coarse: bit 2 of the sink} 1360 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1650 0 0 {name=Nfoot2_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 1620 0 1 {name=l125 lab=foot2_b}
C {lab_pin.sym} 1840 1650 0 0 {name=l126 lab=trim2}
C {lab_pin.sym} 1880 1680 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1880 1650 0 1 {name=l128 lab=vss}
T {4 fins: the same drop in every unit} 1800 1700 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1910 0 0 {name=Nbit3_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 1940 0 1 {name=l129 lab=bit3_bar}
C {lab_pin.sym} 80 1910 0 0 {name=l130 lab=trim3}
C {lab_pin.sym} 120 1880 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 120 1910 0 1 {name=l132 lab=vdd}
T {1 fin: static select} 40 1960 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1910 0 0 {name=Nbit3_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 1880 0 1 {name=l133 lab=bit3_bar}
C {lab_pin.sym} 520 1910 0 0 {name=l134 lab=trim3}
C {lab_pin.sym} 560 1940 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 560 1910 0 1 {name=l136 lab=vss}
T {1 fin: static select} 480 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1910 0 0 {name=Nsource3_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 1940 0 1 {name=l137 lab=drain_a}
C {lab_pin.sym} 960 1910 0 0 {name=l138 lab=trim_p_coarse}
C {lab_pin.sym} 1000 1880 0 1 {name=l139 lab=head3_a}
C {lab_pin.sym} 1000 1910 0 1 {name=l140 lab=vdd}
T {2 fins coarse: bit 3 of the source} 920 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1910 0 0 {name=Nhead3_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1440 1940 0 1 {name=l141 lab=head3_a}
C {lab_pin.sym} 1400 1910 0 0 {name=l142 lab=bit3_bar}
C {lab_pin.sym} 1440 1880 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1440 1910 0 1 {name=l144 lab=vdd}
T {8 fins: the same drop in every unit} 1360 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1910 0 0 {name=Nsource3_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 1940 0 1 {name=l145 lab=drain_b}
C {lab_pin.sym} 1840 1910 0 0 {name=l146 lab=trim_p_coarse}
C {lab_pin.sym} 1880 1880 0 1 {name=l147 lab=head3_b}
C {lab_pin.sym} 1880 1910 0 1 {name=l148 lab=vdd}
T {2 fins coarse: bit 3 of the source} 1800 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2170 0 0 {name=Nhead3_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 120 2200 0 1 {name=l149 lab=head3_b}
C {lab_pin.sym} 80 2170 0 0 {name=l150 lab=trim3}
C {lab_pin.sym} 120 2140 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 120 2170 0 1 {name=l152 lab=vdd}
T {8 fins: the same drop in every unit} 40 2220 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2170 0 0 {name=Nsink3_a model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 2140 0 1 {name=l153 lab=drain_a}
C {lab_pin.sym} 520 2170 0 0 {name=l154 lab=trim_n_coarse}
C {lab_pin.sym} 560 2200 0 1 {name=l155 lab=foot3_a}
C {lab_pin.sym} 560 2170 0 1 {name=l156 lab=vss}
T {2 fins coarse: bit 3 of the sink} 480 2220 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2170 0 0 {name=Nfoot3_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 1000 2140 0 1 {name=l157 lab=foot3_a}
C {lab_pin.sym} 960 2170 0 0 {name=l158 lab=bit3_bar}
C {lab_pin.sym} 1000 2200 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1000 2170 0 1 {name=l160 lab=vss}
T {8 fins: the same drop in every unit} 920 2220 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2170 0 0 {name=Nsink3_b model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 2140 0 1 {name=l161 lab=drain_b}
C {lab_pin.sym} 1400 2170 0 0 {name=l162 lab=trim_n_coarse}
C {lab_pin.sym} 1440 2200 0 1 {name=l163 lab=foot3_b}
C {lab_pin.sym} 1440 2170 0 1 {name=l164 lab=vss}
T {2 fins coarse: bit 3 of the sink} 1360 2220 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2170 0 0 {name=Nfoot3_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 1880 2140 0 1 {name=l165 lab=foot3_b}
C {lab_pin.sym} 1840 2170 0 0 {name=l166 lab=trim3}
C {lab_pin.sym} 1880 2200 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1880 2170 0 1 {name=l168 lab=vss}
T {8 fins: the same drop in every unit} 1800 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2430 0 0 {name=Nbit4_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2460 0 1 {name=l169 lab=bit4_bar}
C {lab_pin.sym} 80 2430 0 0 {name=l170 lab=trim4}
C {lab_pin.sym} 120 2400 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 120 2430 0 1 {name=l172 lab=vdd}
T {1 fin: static select} 40 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2430 0 0 {name=Nbit4_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2400 0 1 {name=l173 lab=bit4_bar}
C {lab_pin.sym} 520 2430 0 0 {name=l174 lab=trim4}
C {lab_pin.sym} 560 2460 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 560 2430 0 1 {name=l176 lab=vss}
T {1 fin: static select} 480 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2430 0 0 {name=Nsource4_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1000 2460 0 1 {name=l177 lab=drain_a}
C {lab_pin.sym} 960 2430 0 0 {name=l178 lab=trim_p_coarse}
C {lab_pin.sym} 1000 2400 0 1 {name=l179 lab=head4_a}
C {lab_pin.sym} 1000 2430 0 1 {name=l180 lab=vdd}
T {4 fins coarse: bit 4 of the source} 920 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2430 0 0 {name=Nhead4_a model=pmos_slvt nfin=16}
C {lab_pin.sym} 1440 2460 0 1 {name=l181 lab=head4_a}
C {lab_pin.sym} 1400 2430 0 0 {name=l182 lab=bit4_bar}
C {lab_pin.sym} 1440 2400 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1440 2430 0 1 {name=l184 lab=vdd}
T {16 fins: the same drop in every unit} 1360 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2430 0 0 {name=Nsource4_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 1880 2460 0 1 {name=l185 lab=drain_b}
C {lab_pin.sym} 1840 2430 0 0 {name=l186 lab=trim_p_coarse}
C {lab_pin.sym} 1880 2400 0 1 {name=l187 lab=head4_b}
C {lab_pin.sym} 1880 2430 0 1 {name=l188 lab=vdd}
T {4 fins coarse: bit 4 of the source} 1800 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2690 0 0 {name=Nhead4_b model=pmos_slvt nfin=16}
C {lab_pin.sym} 120 2720 0 1 {name=l189 lab=head4_b}
C {lab_pin.sym} 80 2690 0 0 {name=l190 lab=trim4}
C {lab_pin.sym} 120 2660 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 120 2690 0 1 {name=l192 lab=vdd}
T {16 fins: the same drop in every unit} 40 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2690 0 0 {name=Nsink4_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 2660 0 1 {name=l193 lab=drain_a}
C {lab_pin.sym} 520 2690 0 0 {name=l194 lab=trim_n_coarse}
C {lab_pin.sym} 560 2720 0 1 {name=l195 lab=foot4_a}
C {lab_pin.sym} 560 2690 0 1 {name=l196 lab=vss}
T {4 fins coarse: bit 4 of the sink} 480 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2690 0 0 {name=Nfoot4_a model=nmos_slvt nfin=16}
C {lab_pin.sym} 1000 2660 0 1 {name=l197 lab=foot4_a}
C {lab_pin.sym} 960 2690 0 0 {name=l198 lab=bit4_bar}
C {lab_pin.sym} 1000 2720 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1000 2690 0 1 {name=l200 lab=vss}
T {16 fins: the same drop in every unit} 920 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2690 0 0 {name=Nsink4_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1440 2660 0 1 {name=l201 lab=drain_b}
C {lab_pin.sym} 1400 2690 0 0 {name=l202 lab=trim_n_coarse}
C {lab_pin.sym} 1440 2720 0 1 {name=l203 lab=foot4_b}
C {lab_pin.sym} 1440 2690 0 1 {name=l204 lab=vss}
T {4 fins coarse: bit 4 of the sink} 1360 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2690 0 0 {name=Nfoot4_b model=nmos_slvt nfin=16}
C {lab_pin.sym} 1880 2660 0 1 {name=l205 lab=foot4_b}
C {lab_pin.sym} 1840 2690 0 0 {name=l206 lab=trim4}
C {lab_pin.sym} 1880 2720 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1880 2690 0 1 {name=l208 lab=vss}
T {16 fins: the same drop in every unit} 1800 2740 0 0 0.15 0.15 {}
T {sign unit} 0 2850 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 2950 0 0 {name=Nsource_sign_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 120 2980 0 1 {name=l209 lab=drain_a}
C {lab_pin.sym} 80 2950 0 0 {name=l210 lab=trim_p_coarse}
C {lab_pin.sym} 120 2920 0 1 {name=l211 lab=head_sign_a}
C {lab_pin.sym} 120 2950 0 1 {name=l212 lab=vdd}
T {8 fins coarse: the sign unit of the source} 40 3000 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2950 0 0 {name=Nhead_sign_a model=pmos_slvt nfin=32}
C {lab_pin.sym} 560 2980 0 1 {name=l213 lab=head_sign_a}
C {lab_pin.sym} 520 2950 0 0 {name=l214 lab=trim5}
C {lab_pin.sym} 560 2920 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 560 2950 0 1 {name=l216 lab=vdd}
T {32 fins: the same drop in every unit} 480 3000 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2950 0 0 {name=Nsource_sign_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 2980 0 1 {name=l217 lab=drain_b}
C {lab_pin.sym} 960 2950 0 0 {name=l218 lab=trim_p_coarse}
C {lab_pin.sym} 1000 2920 0 1 {name=l219 lab=head_sign_b}
C {lab_pin.sym} 1000 2950 0 1 {name=l220 lab=vdd}
T {8 fins coarse: the sign unit of the source} 920 3000 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2950 0 0 {name=Nhead_sign_b model=pmos_slvt nfin=32}
C {lab_pin.sym} 1440 2980 0 1 {name=l221 lab=head_sign_b}
C {lab_pin.sym} 1400 2950 0 0 {name=l222 lab=sign_bar}
C {lab_pin.sym} 1440 2920 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1440 2950 0 1 {name=l224 lab=vdd}
T {32 fins: the same drop in every unit} 1360 3000 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2950 0 0 {name=Nsink_sign_a model=nmos_slvt nfin=8}
C {lab_pin.sym} 1880 2920 0 1 {name=l225 lab=drain_a}
C {lab_pin.sym} 1840 2950 0 0 {name=l226 lab=trim_n_coarse}
C {lab_pin.sym} 1880 2980 0 1 {name=l227 lab=foot_sign_a}
C {lab_pin.sym} 1880 2950 0 1 {name=l228 lab=vss}
T {8 fins coarse: the sign unit of the sink} 1800 3000 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 3210 0 0 {name=Nfoot_sign_a model=nmos_slvt nfin=32}
C {lab_pin.sym} 120 3180 0 1 {name=l229 lab=foot_sign_a}
C {lab_pin.sym} 80 3210 0 0 {name=l230 lab=trim5}
C {lab_pin.sym} 120 3240 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 120 3210 0 1 {name=l232 lab=vss}
T {32 fins: the same drop in every unit} 40 3260 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3210 0 0 {name=Nsink_sign_b model=nmos_slvt nfin=8}
C {lab_pin.sym} 560 3180 0 1 {name=l233 lab=drain_b}
C {lab_pin.sym} 520 3210 0 0 {name=l234 lab=trim_n_coarse}
C {lab_pin.sym} 560 3240 0 1 {name=l235 lab=foot_sign_b}
C {lab_pin.sym} 560 3210 0 1 {name=l236 lab=vss}
T {8 fins coarse: the sign unit of the sink} 480 3260 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3210 0 0 {name=Nfoot_sign_b model=nmos_slvt nfin=32}
C {lab_pin.sym} 1000 3180 0 1 {name=l237 lab=foot_sign_b}
C {lab_pin.sym} 960 3210 0 0 {name=l238 lab=sign_bar}
C {lab_pin.sym} 1000 3240 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1000 3210 0 1 {name=l240 lab=vss}
T {32 fins: the same drop in every unit} 920 3260 0 0 0.15 0.15 {}
T {wire loads} 0 3370 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 3400 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 3440 0 0 {name=CW1}
C {lab_pin.sym} 100 3440 0 0 {name=l241 lab=sign_bar}
C {symbols/wire.sym} 300 3440 0 0 {name=CW2}
C {lab_pin.sym} 300 3440 0 0 {name=l242 lab=bit0_bar}
C {symbols/wire.sym} 500 3440 0 0 {name=CW3}
C {lab_pin.sym} 500 3440 0 0 {name=l243 lab=head0_a}
C {symbols/wire.sym} 700 3440 0 0 {name=CW4}
C {lab_pin.sym} 700 3440 0 0 {name=l244 lab=head0_b}
C {symbols/wire.sym} 900 3440 0 0 {name=CW5}
C {lab_pin.sym} 900 3440 0 0 {name=l245 lab=foot0_a}
C {symbols/wire.sym} 1100 3440 0 0 {name=CW6}
C {lab_pin.sym} 1100 3440 0 0 {name=l246 lab=foot0_b}
C {symbols/wire.sym} 1300 3440 0 0 {name=CW7}
C {lab_pin.sym} 1300 3440 0 0 {name=l247 lab=bit1_bar}
C {symbols/wire.sym} 1500 3440 0 0 {name=CW8}
C {lab_pin.sym} 1500 3440 0 0 {name=l248 lab=head1_a}
C {symbols/wire.sym} 100 3520 0 0 {name=CW9}
C {lab_pin.sym} 100 3520 0 0 {name=l249 lab=head1_b}
C {symbols/wire.sym} 300 3520 0 0 {name=CW10}
C {lab_pin.sym} 300 3520 0 0 {name=l250 lab=foot1_a}
C {symbols/wire.sym} 500 3520 0 0 {name=CW11}
C {lab_pin.sym} 500 3520 0 0 {name=l251 lab=foot1_b}
C {symbols/wire.sym} 700 3520 0 0 {name=CW12}
C {lab_pin.sym} 700 3520 0 0 {name=l252 lab=bit2_bar}
C {symbols/wire.sym} 900 3520 0 0 {name=CW13}
C {lab_pin.sym} 900 3520 0 0 {name=l253 lab=head2_a}
C {symbols/wire.sym} 1100 3520 0 0 {name=CW14}
C {lab_pin.sym} 1100 3520 0 0 {name=l254 lab=head2_b}
C {symbols/wire.sym} 1300 3520 0 0 {name=CW15}
C {lab_pin.sym} 1300 3520 0 0 {name=l255 lab=foot2_a}
C {symbols/wire.sym} 1500 3520 0 0 {name=CW16}
C {lab_pin.sym} 1500 3520 0 0 {name=l256 lab=foot2_b}
C {symbols/wire.sym} 100 3600 0 0 {name=CW17}
C {lab_pin.sym} 100 3600 0 0 {name=l257 lab=bit3_bar}
C {symbols/wire.sym} 300 3600 0 0 {name=CW18}
C {lab_pin.sym} 300 3600 0 0 {name=l258 lab=head3_a}
C {symbols/wire.sym} 500 3600 0 0 {name=CW19}
C {lab_pin.sym} 500 3600 0 0 {name=l259 lab=head3_b}
C {symbols/wire.sym} 700 3600 0 0 {name=CW20}
C {lab_pin.sym} 700 3600 0 0 {name=l260 lab=foot3_a}
C {symbols/wire.sym} 900 3600 0 0 {name=CW21}
C {lab_pin.sym} 900 3600 0 0 {name=l261 lab=foot3_b}
C {symbols/wire.sym} 1100 3600 0 0 {name=CW22}
C {lab_pin.sym} 1100 3600 0 0 {name=l262 lab=bit4_bar}
C {symbols/wire.sym} 1300 3600 0 0 {name=CW23}
C {lab_pin.sym} 1300 3600 0 0 {name=l263 lab=head4_a}
C {symbols/wire.sym} 1500 3600 0 0 {name=CW24}
C {lab_pin.sym} 1500 3600 0 0 {name=l264 lab=head4_b}
C {symbols/wire.sym} 100 3680 0 0 {name=CW25}
C {lab_pin.sym} 100 3680 0 0 {name=l265 lab=foot4_a}
C {symbols/wire.sym} 300 3680 0 0 {name=CW26}
C {lab_pin.sym} 300 3680 0 0 {name=l266 lab=foot4_b}
C {symbols/wire.sym} 500 3680 0 0 {name=CW27}
C {lab_pin.sym} 500 3680 0 0 {name=l267 lab=head_sign_a}
C {symbols/wire.sym} 700 3680 0 0 {name=CW28}
C {lab_pin.sym} 700 3680 0 0 {name=l268 lab=head_sign_b}
C {symbols/wire.sym} 900 3680 0 0 {name=CW29}
C {lab_pin.sym} 900 3680 0 0 {name=l269 lab=foot_sign_a}
C {symbols/wire.sym} 1100 3680 0 0 {name=CW30}
C {lab_pin.sym} 1100 3680 0 0 {name=l270 lab=foot_sign_b}
