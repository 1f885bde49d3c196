v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrating front end of one slicer} -420 -200 0 0 0.4 0.4 {}
T {The tail runs all the time. Outside the window the pair's drains are dumped to ground, so the window} -420 -150 0 0 0.2 0.2 {}
T {edges are set by phase0 rising and phase3 falling alone, and no charge reaches the caps after the window.} -420 -130 0 0 0.2 0.2 {}
T {A trim unit feeds the common node at code 0 and one drain otherwise, so the trim leaves the common mode alone.} -420 -110 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phase0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phase1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phase2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=phase3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=trim3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trim4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=trim5}
C {opin.sym} -400 560 0 0 {name=p15 lab=outp}
C {opin.sym} -400 600 0 0 {name=p16 lab=outm}
C {iopin.sym} -400 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
T {calibration switch} 0 -10 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 90 0 0 {name=Ncal_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=cal_bar}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 120 60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {1 fin: static select} 40 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 90 0 0 {name=Ncal_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 60 0 1 {name=l5 lab=cal_bar}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 560 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 90 0 1 {name=l8 lab=vss}
T {1 fin: static select} 480 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 90 0 0 {name=Npass model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 60 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 960 90 0 0 {name=l10 lab=cal_bar}
C {lab_pin.sym} 1000 120 0 1 {name=l11 lab=pad}
C {lab_pin.sym} 1000 90 0 1 {name=l12 lab=vss}
T {4 fins: about 3 ps into the pair gate at ss} 920 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 90 0 0 {name=Ntie model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 60 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 1400 90 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 1440 120 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 1440 90 0 1 {name=l16 lab=vss}
T {2 fins: settles well within a word} 1360 140 0 0 0.15 0.15 {}
T {tail and input pair} 0 250 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 350 0 0 {name=Ntail model=pmos_slvt nfin=29}
C {lab_pin.sym} 120 380 0 1 {name=l17 lab=common}
C {lab_pin.sym} 80 350 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 120 320 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 350 0 1 {name=l20 lab=vdd}
T {29 fins: with the 31 trim fins, the replica's 60} 40 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 350 0 0 {name=Ninput_a model=pmos_lvt nfin=32}
C {lab_pin.sym} 560 380 0 1 {name=l21 lab=drain_a}
C {lab_pin.sym} 520 350 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 560 320 0 1 {name=l23 lab=common}
C {lab_pin.sym} 560 350 0 1 {name=l24 lab=vdd}
T {32 fins lvt: near weak inversion for gain, lvt for drain headroom} 480 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 350 0 0 {name=Ninput_b model=pmos_lvt nfin=32}
C {lab_pin.sym} 1000 380 0 1 {name=l25 lab=drain_b}
C {lab_pin.sym} 960 350 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 1000 320 0 1 {name=l27 lab=common}
C {lab_pin.sym} 1000 350 0 1 {name=l28 lab=vdd}
T {32 fins: matched to Ninput_a} 920 400 0 0 0.15 0.15 {}
T {window steering} 0 510 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 610 0 0 {name=Nopen_a model=nmos_slvt nfin=12}
C {lab_pin.sym} 120 580 0 1 {name=l29 lab=drain_a}
C {lab_pin.sym} 80 610 0 0 {name=l30 lab=phase0}
C {lab_pin.sym} 120 640 0 1 {name=l31 lab=middle_a}
C {lab_pin.sym} 120 610 0 1 {name=l32 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 40 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 610 0 0 {name=Nclose_a model=nmos_slvt nfin=12}
C {lab_pin.sym} 560 580 0 1 {name=l33 lab=middle_a}
C {lab_pin.sym} 520 610 0 0 {name=l34 lab=phase3}
C {lab_pin.sym} 560 640 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 560 610 0 1 {name=l36 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 480 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 610 0 0 {name=Ndump_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 580 0 1 {name=l37 lab=drain_a}
C {lab_pin.sym} 960 610 0 0 {name=l38 lab=phase2}
C {lab_pin.sym} 1000 640 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 610 0 1 {name=l40 lab=vss}
T {4 fins: drain near ground when the window opens} 920 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 610 0 0 {name=Nbleed_a model=nmos_rvt nfin=1}
C {lab_pin.sym} 1440 580 0 1 {name=l41 lab=drain_a}
C {lab_pin.sym} 1400 610 0 0 {name=l42 lab=phase1}
C {lab_pin.sym} 1440 640 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1440 610 0 1 {name=l44 lab=vss}
T {1 fin rvt: too weak to matter before Nclose is off} 1360 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 610 0 0 {name=Nopen_b model=nmos_slvt nfin=12}
C {lab_pin.sym} 1880 580 0 1 {name=l45 lab=drain_b}
C {lab_pin.sym} 1840 610 0 0 {name=l46 lab=phase0}
C {lab_pin.sym} 1880 640 0 1 {name=l47 lab=middle_b}
C {lab_pin.sym} 1880 610 0 1 {name=l48 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 1800 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 870 0 0 {name=Nclose_b model=nmos_slvt nfin=12}
C {lab_pin.sym} 120 840 0 1 {name=l49 lab=middle_b}
C {lab_pin.sym} 80 870 0 0 {name=l50 lab=phase3}
C {lab_pin.sym} 120 900 0 1 {name=l51 lab=outm}
C {lab_pin.sym} 120 870 0 1 {name=l52 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 40 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 870 0 0 {name=Ndump_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 840 0 1 {name=l53 lab=drain_b}
C {lab_pin.sym} 520 870 0 0 {name=l54 lab=phase2}
C {lab_pin.sym} 560 900 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 560 870 0 1 {name=l56 lab=vss}
T {4 fins: drain near ground when the window opens} 480 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 870 0 0 {name=Nbleed_b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 840 0 1 {name=l57 lab=drain_b}
C {lab_pin.sym} 960 870 0 0 {name=l58 lab=phase1}
C {lab_pin.sym} 1000 900 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1000 870 0 1 {name=l60 lab=vss}
T {1 fin rvt: too weak to matter before Nclose is off} 920 920 0 0 0.15 0.15 {}
T {integrating caps} 0 1030 0 0 0.3 0.3 {}
C {symbols/cap.sym} 100 1130 0 0 {name=Cint_a value=4f}
C {lab_pin.sym} 100 1100 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 100 1160 0 1 {name=l62 lab=vss}
T {4f: about half of the node, kT/C under 1 mV} 40 1180 0 0 0.15 0.15 {}
C {symbols/cap.sym} 540 1130 0 0 {name=Cint_b value=4f}
C {lab_pin.sym} 540 1100 0 1 {name=l63 lab=outm}
C {lab_pin.sym} 540 1160 0 1 {name=l64 lab=vss}
T {4f: matched to Cint_a} 480 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1130 0 0 {name=Nreset_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 1000 1100 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 960 1130 0 0 {name=l66 lab=phase2}
C {lab_pin.sym} 1000 1160 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1000 1130 0 1 {name=l68 lab=vss}
T {4 fins: empty within 1 UI} 920 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1130 0 0 {name=Nreset_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 1440 1100 0 1 {name=l69 lab=outm}
C {lab_pin.sym} 1400 1130 0 0 {name=l70 lab=phase2}
C {lab_pin.sym} 1440 1160 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1440 1130 0 1 {name=l72 lab=vss}
T {4 fins: matched to Nreset_a} 1360 1180 0 0 0.15 0.15 {}
T {trim units} 0 1290 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 1390 0 0 {name=Nunit0 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 1420 0 1 {name=l73 lab=unit0}
C {lab_pin.sym} 80 1390 0 0 {name=l74 lab=bias}
C {lab_pin.sym} 120 1360 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 120 1390 0 1 {name=l76 lab=vdd}
T {1 fin: bit 0 of the tail} 40 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1390 0 0 {name=Nshare0 model=pmos_slvt nfin=1}
C {lab_pin.sym} 560 1420 0 1 {name=l77 lab=common}
C {lab_pin.sym} 520 1390 0 0 {name=l78 lab=trim0}
C {lab_pin.sym} 560 1360 0 1 {name=l79 lab=unit0}
C {lab_pin.sym} 560 1390 0 1 {name=l80 lab=vdd}
T {1 fin: under 20 mV drop} 480 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1390 0 0 {name=Nsteer0_a model=pmos_slvt nfin=1}
C {lab_pin.sym} 1000 1420 0 1 {name=l81 lab=drain_a}
C {lab_pin.sym} 960 1390 0 0 {name=l82 lab=select0_a}
C {lab_pin.sym} 1000 1360 0 1 {name=l83 lab=unit0}
C {lab_pin.sym} 1000 1390 0 1 {name=l84 lab=vdd}
T {1 fin: under 20 mV drop} 920 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1390 0 0 {name=Nsteer0_b model=pmos_slvt nfin=1}
C {lab_pin.sym} 1440 1420 0 1 {name=l85 lab=drain_b}
C {lab_pin.sym} 1400 1390 0 0 {name=l86 lab=select0_b}
C {lab_pin.sym} 1440 1360 0 1 {name=l87 lab=unit0}
C {lab_pin.sym} 1440 1390 0 1 {name=l88 lab=vdd}
T {1 fin: under 20 mV drop} 1360 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1390 0 0 {name=Nunit1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 1420 0 1 {name=l89 lab=unit1}
C {lab_pin.sym} 1840 1390 0 0 {name=l90 lab=bias}
C {lab_pin.sym} 1880 1360 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1880 1390 0 1 {name=l92 lab=vdd}
T {2 fins: bit 1 of the tail} 1800 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1650 0 0 {name=Nshare1 model=pmos_slvt nfin=1}
C {lab_pin.sym} 120 1680 0 1 {name=l93 lab=common}
C {lab_pin.sym} 80 1650 0 0 {name=l94 lab=trim1}
C {lab_pin.sym} 120 1620 0 1 {name=l95 lab=unit1}
C {lab_pin.sym} 120 1650 0 1 {name=l96 lab=vdd}
T {1 fin: under 20 mV drop} 40 1700 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1650 0 0 {name=Nsteer1_a model=pmos_slvt nfin=1}
C {lab_pin.sym} 560 1680 0 1 {name=l97 lab=drain_a}
C {lab_pin.sym} 520 1650 0 0 {name=l98 lab=select1_a}
C {lab_pin.sym} 560 1620 0 1 {name=l99 lab=unit1}
C {lab_pin.sym} 560 1650 0 1 {name=l100 lab=vdd}
T {1 fin: under 20 mV drop} 480 1700 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1650 0 0 {name=Nsteer1_b model=pmos_slvt nfin=1}
C {lab_pin.sym} 1000 1680 0 1 {name=l101 lab=drain_b}
C {lab_pin.sym} 960 1650 0 0 {name=l102 lab=select1_b}
C {lab_pin.sym} 1000 1620 0 1 {name=l103 lab=unit1}
C {lab_pin.sym} 1000 1650 0 1 {name=l104 lab=vdd}
T {1 fin: under 20 mV drop} 920 1700 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1650 0 0 {name=Nunit2 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 1680 0 1 {name=l105 lab=unit2}
C {lab_pin.sym} 1400 1650 0 0 {name=l106 lab=bias}
C {lab_pin.sym} 1440 1620 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1440 1650 0 1 {name=l108 lab=vdd}
T {4 fins: bit 2 of the tail} 1360 1700 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1650 0 0 {name=Nshare2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 1680 0 1 {name=l109 lab=common}
C {lab_pin.sym} 1840 1650 0 0 {name=l110 lab=trim2}
C {lab_pin.sym} 1880 1620 0 1 {name=l111 lab=unit2}
C {lab_pin.sym} 1880 1650 0 1 {name=l112 lab=vdd}
T {2 fins: under 20 mV drop} 1800 1700 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1910 0 0 {name=Nsteer2_a model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 1940 0 1 {name=l113 lab=drain_a}
C {lab_pin.sym} 80 1910 0 0 {name=l114 lab=select2_a}
C {lab_pin.sym} 120 1880 0 1 {name=l115 lab=unit2}
C {lab_pin.sym} 120 1910 0 1 {name=l116 lab=vdd}
T {2 fins: under 20 mV drop} 40 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1910 0 0 {name=Nsteer2_b model=pmos_slvt nfin=2}
C {lab_pin.sym} 560 1940 0 1 {name=l117 lab=drain_b}
C {lab_pin.sym} 520 1910 0 0 {name=l118 lab=select2_b}
C {lab_pin.sym} 560 1880 0 1 {name=l119 lab=unit2}
C {lab_pin.sym} 560 1910 0 1 {name=l120 lab=vdd}
T {2 fins: under 20 mV drop} 480 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1910 0 0 {name=Nunit3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 1940 0 1 {name=l121 lab=unit3}
C {lab_pin.sym} 960 1910 0 0 {name=l122 lab=bias}
C {lab_pin.sym} 1000 1880 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1000 1910 0 1 {name=l124 lab=vdd}
T {8 fins: bit 3 of the tail} 920 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1910 0 0 {name=Nshare3 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1440 1940 0 1 {name=l125 lab=common}
C {lab_pin.sym} 1400 1910 0 0 {name=l126 lab=trim3}
C {lab_pin.sym} 1440 1880 0 1 {name=l127 lab=unit3}
C {lab_pin.sym} 1440 1910 0 1 {name=l128 lab=vdd}
T {4 fins: under 20 mV drop} 1360 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1910 0 0 {name=Nsteer3_a model=pmos_slvt nfin=4}
C {lab_pin.sym} 1880 1940 0 1 {name=l129 lab=drain_a}
C {lab_pin.sym} 1840 1910 0 0 {name=l130 lab=select3_a}
C {lab_pin.sym} 1880 1880 0 1 {name=l131 lab=unit3}
C {lab_pin.sym} 1880 1910 0 1 {name=l132 lab=vdd}
T {4 fins: under 20 mV drop} 1800 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2170 0 0 {name=Nsteer3_b model=pmos_slvt nfin=4}
C {lab_pin.sym} 120 2200 0 1 {name=l133 lab=drain_b}
C {lab_pin.sym} 80 2170 0 0 {name=l134 lab=select3_b}
C {lab_pin.sym} 120 2140 0 1 {name=l135 lab=unit3}
C {lab_pin.sym} 120 2170 0 1 {name=l136 lab=vdd}
T {4 fins: under 20 mV drop} 40 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2170 0 0 {name=Nunit4 model=pmos_slvt nfin=16}
C {lab_pin.sym} 560 2200 0 1 {name=l137 lab=unit4}
C {lab_pin.sym} 520 2170 0 0 {name=l138 lab=bias}
C {lab_pin.sym} 560 2140 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 560 2170 0 1 {name=l140 lab=vdd}
T {16 fins: bit 4 of the tail} 480 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2170 0 0 {name=Nshare4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1000 2200 0 1 {name=l141 lab=common}
C {lab_pin.sym} 960 2170 0 0 {name=l142 lab=trim4}
C {lab_pin.sym} 1000 2140 0 1 {name=l143 lab=unit4}
C {lab_pin.sym} 1000 2170 0 1 {name=l144 lab=vdd}
T {8 fins: under 20 mV drop} 920 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2170 0 0 {name=Nsteer4_a model=pmos_slvt nfin=8}
C {lab_pin.sym} 1440 2200 0 1 {name=l145 lab=drain_a}
C {lab_pin.sym} 1400 2170 0 0 {name=l146 lab=select4_a}
C {lab_pin.sym} 1440 2140 0 1 {name=l147 lab=unit4}
C {lab_pin.sym} 1440 2170 0 1 {name=l148 lab=vdd}
T {8 fins: under 20 mV drop} 1360 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2170 0 0 {name=Nsteer4_b model=pmos_slvt nfin=8}
C {lab_pin.sym} 1880 2200 0 1 {name=l149 lab=drain_b}
C {lab_pin.sym} 1840 2170 0 0 {name=l150 lab=select4_b}
C {lab_pin.sym} 1880 2140 0 1 {name=l151 lab=unit4}
C {lab_pin.sym} 1880 2170 0 1 {name=l152 lab=vdd}
T {8 fins: under 20 mV drop} 1800 2220 0 0 0.15 0.15 {}
T {trim select} 0 2330 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 2430 0 0 {name=Nsign_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2460 0 1 {name=l153 lab=sign_bar}
C {lab_pin.sym} 80 2430 0 0 {name=l154 lab=trim5}
C {lab_pin.sym} 120 2400 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 120 2430 0 1 {name=l156 lab=vdd}
T {1 fin: static select} 40 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2430 0 0 {name=Nsign_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2400 0 1 {name=l157 lab=sign_bar}
C {lab_pin.sym} 520 2430 0 0 {name=l158 lab=trim5}
C {lab_pin.sym} 560 2460 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 560 2430 0 1 {name=l160 lab=vss}
T {1 fin: static select} 480 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2430 0 0 {name=Nselect0_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 2460 0 1 {name=l161 lab=select0_a}
C {lab_pin.sym} 960 2430 0 0 {name=l162 lab=trim0}
C {lab_pin.sym} 1000 2400 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1000 2430 0 1 {name=l164 lab=vdd}
T {1 fin: static select} 920 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2430 0 0 {name=Nselect0_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1440 2460 0 1 {name=l165 lab=select0_a}
C {lab_pin.sym} 1400 2430 0 0 {name=l166 lab=sign_bar}
C {lab_pin.sym} 1440 2400 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1440 2430 0 1 {name=l168 lab=vdd}
T {1 fin: static select} 1360 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2430 0 0 {name=Nselect0_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 2400 0 1 {name=l169 lab=select0_a}
C {lab_pin.sym} 1840 2430 0 0 {name=l170 lab=trim0}
C {lab_pin.sym} 1880 2460 0 1 {name=l171 lab=stack0_a}
C {lab_pin.sym} 1880 2430 0 1 {name=l172 lab=vss}
T {1 fin: static select} 1800 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 2690 0 0 {name=Nselect0_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 2660 0 1 {name=l173 lab=stack0_a}
C {lab_pin.sym} 80 2690 0 0 {name=l174 lab=sign_bar}
C {lab_pin.sym} 120 2720 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 120 2690 0 1 {name=l176 lab=vss}
T {1 fin: static select} 40 2740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2690 0 0 {name=Nselect0_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 2720 0 1 {name=l177 lab=select0_b}
C {lab_pin.sym} 520 2690 0 0 {name=l178 lab=trim0}
C {lab_pin.sym} 560 2660 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 560 2690 0 1 {name=l180 lab=vdd}
T {1 fin: static select} 480 2740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2690 0 0 {name=Nselect0_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 2720 0 1 {name=l181 lab=select0_b}
C {lab_pin.sym} 960 2690 0 0 {name=l182 lab=trim5}
C {lab_pin.sym} 1000 2660 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1000 2690 0 1 {name=l184 lab=vdd}
T {1 fin: static select} 920 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2690 0 0 {name=Nselect0_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 2660 0 1 {name=l185 lab=select0_b}
C {lab_pin.sym} 1400 2690 0 0 {name=l186 lab=trim0}
C {lab_pin.sym} 1440 2720 0 1 {name=l187 lab=stack0_b}
C {lab_pin.sym} 1440 2690 0 1 {name=l188 lab=vss}
T {1 fin: static select} 1360 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2690 0 0 {name=Nselect0_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 2660 0 1 {name=l189 lab=stack0_b}
C {lab_pin.sym} 1840 2690 0 0 {name=l190 lab=trim5}
C {lab_pin.sym} 1880 2720 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1880 2690 0 1 {name=l192 lab=vss}
T {1 fin: static select} 1800 2740 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 2950 0 0 {name=Nselect1_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2980 0 1 {name=l193 lab=select1_a}
C {lab_pin.sym} 80 2950 0 0 {name=l194 lab=trim1}
C {lab_pin.sym} 120 2920 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 120 2950 0 1 {name=l196 lab=vdd}
T {1 fin: static select} 40 3000 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 2950 0 0 {name=Nselect1_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 2980 0 1 {name=l197 lab=select1_a}
C {lab_pin.sym} 520 2950 0 0 {name=l198 lab=sign_bar}
C {lab_pin.sym} 560 2920 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 560 2950 0 1 {name=l200 lab=vdd}
T {1 fin: static select} 480 3000 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2950 0 0 {name=Nselect1_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 2920 0 1 {name=l201 lab=select1_a}
C {lab_pin.sym} 960 2950 0 0 {name=l202 lab=trim1}
C {lab_pin.sym} 1000 2980 0 1 {name=l203 lab=stack1_a}
C {lab_pin.sym} 1000 2950 0 1 {name=l204 lab=vss}
T {1 fin: static select} 920 3000 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 2950 0 0 {name=Nselect1_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 2920 0 1 {name=l205 lab=stack1_a}
C {lab_pin.sym} 1400 2950 0 0 {name=l206 lab=sign_bar}
C {lab_pin.sym} 1440 2980 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1440 2950 0 1 {name=l208 lab=vss}
T {1 fin: static select} 1360 3000 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2950 0 0 {name=Nselect1_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 2980 0 1 {name=l209 lab=select1_b}
C {lab_pin.sym} 1840 2950 0 0 {name=l210 lab=trim1}
C {lab_pin.sym} 1880 2920 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1880 2950 0 1 {name=l212 lab=vdd}
T {1 fin: static select} 1800 3000 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 3210 0 0 {name=Nselect1_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 3240 0 1 {name=l213 lab=select1_b}
C {lab_pin.sym} 80 3210 0 0 {name=l214 lab=trim5}
C {lab_pin.sym} 120 3180 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 120 3210 0 1 {name=l216 lab=vdd}
T {1 fin: static select} 40 3260 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3210 0 0 {name=Nselect1_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 3180 0 1 {name=l217 lab=select1_b}
C {lab_pin.sym} 520 3210 0 0 {name=l218 lab=trim1}
C {lab_pin.sym} 560 3240 0 1 {name=l219 lab=stack1_b}
C {lab_pin.sym} 560 3210 0 1 {name=l220 lab=vss}
T {1 fin: static select} 480 3260 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3210 0 0 {name=Nselect1_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 3180 0 1 {name=l221 lab=stack1_b}
C {lab_pin.sym} 960 3210 0 0 {name=l222 lab=trim5}
C {lab_pin.sym} 1000 3240 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1000 3210 0 1 {name=l224 lab=vss}
T {1 fin: static select} 920 3260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 3210 0 0 {name=Nselect2_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1440 3240 0 1 {name=l225 lab=select2_a}
C {lab_pin.sym} 1400 3210 0 0 {name=l226 lab=trim2}
C {lab_pin.sym} 1440 3180 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1440 3210 0 1 {name=l228 lab=vdd}
T {1 fin: static select} 1360 3260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3210 0 0 {name=Nselect2_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 3240 0 1 {name=l229 lab=select2_a}
C {lab_pin.sym} 1840 3210 0 0 {name=l230 lab=sign_bar}
C {lab_pin.sym} 1880 3180 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1880 3210 0 1 {name=l232 lab=vdd}
T {1 fin: static select} 1800 3260 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 3470 0 0 {name=Nselect2_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3440 0 1 {name=l233 lab=select2_a}
C {lab_pin.sym} 80 3470 0 0 {name=l234 lab=trim2}
C {lab_pin.sym} 120 3500 0 1 {name=l235 lab=stack2_a}
C {lab_pin.sym} 120 3470 0 1 {name=l236 lab=vss}
T {1 fin: static select} 40 3520 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 3470 0 0 {name=Nselect2_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 3440 0 1 {name=l237 lab=stack2_a}
C {lab_pin.sym} 520 3470 0 0 {name=l238 lab=sign_bar}
C {lab_pin.sym} 560 3500 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 560 3470 0 1 {name=l240 lab=vss}
T {1 fin: static select} 480 3520 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3470 0 0 {name=Nselect2_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 3500 0 1 {name=l241 lab=select2_b}
C {lab_pin.sym} 960 3470 0 0 {name=l242 lab=trim2}
C {lab_pin.sym} 1000 3440 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1000 3470 0 1 {name=l244 lab=vdd}
T {1 fin: static select} 920 3520 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 3470 0 0 {name=Nselect2_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1440 3500 0 1 {name=l245 lab=select2_b}
C {lab_pin.sym} 1400 3470 0 0 {name=l246 lab=trim5}
C {lab_pin.sym} 1440 3440 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1440 3470 0 1 {name=l248 lab=vdd}
T {1 fin: static select} 1360 3520 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 3470 0 0 {name=Nselect2_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 3440 0 1 {name=l249 lab=select2_b}
C {lab_pin.sym} 1840 3470 0 0 {name=l250 lab=trim2}
C {lab_pin.sym} 1880 3500 0 1 {name=l251 lab=stack2_b}
C {lab_pin.sym} 1880 3470 0 1 {name=l252 lab=vss}
T {1 fin: static select} 1800 3520 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 3730 0 0 {name=Nselect2_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 3700 0 1 {name=l253 lab=stack2_b}
C {lab_pin.sym} 80 3730 0 0 {name=l254 lab=trim5}
C {lab_pin.sym} 120 3760 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 120 3730 0 1 {name=l256 lab=vss}
T {1 fin: static select} 40 3780 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3730 0 0 {name=Nselect3_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 3760 0 1 {name=l257 lab=select3_a}
C {lab_pin.sym} 520 3730 0 0 {name=l258 lab=trim3}
C {lab_pin.sym} 560 3700 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 560 3730 0 1 {name=l260 lab=vdd}
T {1 fin: static select} 480 3780 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 3730 0 0 {name=Nselect3_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1000 3760 0 1 {name=l261 lab=select3_a}
C {lab_pin.sym} 960 3730 0 0 {name=l262 lab=sign_bar}
C {lab_pin.sym} 1000 3700 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1000 3730 0 1 {name=l264 lab=vdd}
T {1 fin: static select} 920 3780 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3730 0 0 {name=Nselect3_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 3700 0 1 {name=l265 lab=select3_a}
C {lab_pin.sym} 1400 3730 0 0 {name=l266 lab=trim3}
C {lab_pin.sym} 1440 3760 0 1 {name=l267 lab=stack3_a}
C {lab_pin.sym} 1440 3730 0 1 {name=l268 lab=vss}
T {1 fin: static select} 1360 3780 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 3730 0 0 {name=Nselect3_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1880 3700 0 1 {name=l269 lab=stack3_a}
C {lab_pin.sym} 1840 3730 0 0 {name=l270 lab=sign_bar}
C {lab_pin.sym} 1880 3760 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1880 3730 0 1 {name=l272 lab=vss}
T {1 fin: static select} 1800 3780 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 3990 0 0 {name=Nselect3_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 4020 0 1 {name=l273 lab=select3_b}
C {lab_pin.sym} 80 3990 0 0 {name=l274 lab=trim3}
C {lab_pin.sym} 120 3960 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 120 3990 0 1 {name=l276 lab=vdd}
T {1 fin: static select} 40 4040 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 3990 0 0 {name=Nselect3_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 4020 0 1 {name=l277 lab=select3_b}
C {lab_pin.sym} 520 3990 0 0 {name=l278 lab=trim5}
C {lab_pin.sym} 560 3960 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 560 3990 0 1 {name=l280 lab=vdd}
T {1 fin: static select} 480 4040 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 3990 0 0 {name=Nselect3_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 3960 0 1 {name=l281 lab=select3_b}
C {lab_pin.sym} 960 3990 0 0 {name=l282 lab=trim3}
C {lab_pin.sym} 1000 4020 0 1 {name=l283 lab=stack3_b}
C {lab_pin.sym} 1000 3990 0 1 {name=l284 lab=vss}
T {1 fin: static select} 920 4040 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 3990 0 0 {name=Nselect3_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1440 3960 0 1 {name=l285 lab=stack3_b}
C {lab_pin.sym} 1400 3990 0 0 {name=l286 lab=trim5}
C {lab_pin.sym} 1440 4020 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1440 3990 0 1 {name=l288 lab=vss}
T {1 fin: static select} 1360 4040 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 3990 0 0 {name=Nselect4_a_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 4020 0 1 {name=l289 lab=select4_a}
C {lab_pin.sym} 1840 3990 0 0 {name=l290 lab=trim4}
C {lab_pin.sym} 1880 3960 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 1880 3990 0 1 {name=l292 lab=vdd}
T {1 fin: static select} 1800 4040 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 4250 0 0 {name=Nselect4_a_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 4280 0 1 {name=l293 lab=select4_a}
C {lab_pin.sym} 80 4250 0 0 {name=l294 lab=sign_bar}
C {lab_pin.sym} 120 4220 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 120 4250 0 1 {name=l296 lab=vdd}
T {1 fin: static select} 40 4300 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4250 0 0 {name=Nselect4_a_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 4220 0 1 {name=l297 lab=select4_a}
C {lab_pin.sym} 520 4250 0 0 {name=l298 lab=trim4}
C {lab_pin.sym} 560 4280 0 1 {name=l299 lab=stack4_a}
C {lab_pin.sym} 560 4250 0 1 {name=l300 lab=vss}
T {1 fin: static select} 480 4300 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 4250 0 0 {name=Nselect4_a_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1000 4220 0 1 {name=l301 lab=stack4_a}
C {lab_pin.sym} 960 4250 0 0 {name=l302 lab=sign_bar}
C {lab_pin.sym} 1000 4280 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1000 4250 0 1 {name=l304 lab=vss}
T {1 fin: static select} 920 4300 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 4250 0 0 {name=Nselect4_b_p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1440 4280 0 1 {name=l305 lab=select4_b}
C {lab_pin.sym} 1400 4250 0 0 {name=l306 lab=trim4}
C {lab_pin.sym} 1440 4220 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1440 4250 0 1 {name=l308 lab=vdd}
T {1 fin: static select} 1360 4300 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 4250 0 0 {name=Nselect4_b_p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1880 4280 0 1 {name=l309 lab=select4_b}
C {lab_pin.sym} 1840 4250 0 0 {name=l310 lab=trim5}
C {lab_pin.sym} 1880 4220 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1880 4250 0 1 {name=l312 lab=vdd}
T {1 fin: static select} 1800 4300 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 4510 0 0 {name=Nselect4_b_n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 4480 0 1 {name=l313 lab=select4_b}
C {lab_pin.sym} 80 4510 0 0 {name=l314 lab=trim4}
C {lab_pin.sym} 120 4540 0 1 {name=l315 lab=stack4_b}
C {lab_pin.sym} 120 4510 0 1 {name=l316 lab=vss}
T {1 fin: static select} 40 4560 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 4510 0 0 {name=Nselect4_b_n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 4480 0 1 {name=l317 lab=stack4_b}
C {lab_pin.sym} 520 4510 0 0 {name=l318 lab=trim5}
C {lab_pin.sym} 560 4540 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 560 4510 0 1 {name=l320 lab=vss}
T {1 fin: static select} 480 4560 0 0 0.15 0.15 {}
T {wire loads} 0 4670 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 4700 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 4740 0 0 {name=CW1}
C {lab_pin.sym} 100 4740 0 0 {name=l321 lab=cal_bar}
C {symbols/wire.sym} 300 4740 0 0 {name=CW2}
C {lab_pin.sym} 300 4740 0 0 {name=l322 lab=gate}
C {symbols/wire.sym} 500 4740 0 0 {name=CW3}
C {lab_pin.sym} 500 4740 0 0 {name=l323 lab=common}
C {symbols/wire.sym} 700 4740 0 0 {name=CW4}
C {lab_pin.sym} 700 4740 0 0 {name=l324 lab=drain_a}
C {symbols/wire.sym} 900 4740 0 0 {name=CW5}
C {lab_pin.sym} 900 4740 0 0 {name=l325 lab=drain_b}
C {symbols/wire.sym} 1100 4740 0 0 {name=CW6}
C {lab_pin.sym} 1100 4740 0 0 {name=l326 lab=middle_a}
C {symbols/wire.sym} 1300 4740 0 0 {name=CW7}
C {lab_pin.sym} 1300 4740 0 0 {name=l327 lab=middle_b}
C {symbols/wire.sym} 1500 4740 0 0 {name=CW8}
C {lab_pin.sym} 1500 4740 0 0 {name=l328 lab=outp}
C {symbols/wire.sym} 100 4820 0 0 {name=CW9}
C {lab_pin.sym} 100 4820 0 0 {name=l329 lab=outm}
C {symbols/wire.sym} 300 4820 0 0 {name=CW10}
C {lab_pin.sym} 300 4820 0 0 {name=l330 lab=sign_bar}
C {symbols/wire.sym} 500 4820 0 0 {name=CW11}
C {lab_pin.sym} 500 4820 0 0 {name=l331 lab=unit0}
C {symbols/wire.sym} 700 4820 0 0 {name=CW12}
C {lab_pin.sym} 700 4820 0 0 {name=l332 lab=unit1}
C {symbols/wire.sym} 900 4820 0 0 {name=CW13}
C {lab_pin.sym} 900 4820 0 0 {name=l333 lab=unit2}
C {symbols/wire.sym} 1100 4820 0 0 {name=CW14}
C {lab_pin.sym} 1100 4820 0 0 {name=l334 lab=unit3}
C {symbols/wire.sym} 1300 4820 0 0 {name=CW15}
C {lab_pin.sym} 1300 4820 0 0 {name=l335 lab=unit4}
C {symbols/wire.sym} 1500 4820 0 0 {name=CW16}
C {lab_pin.sym} 1500 4820 0 0 {name=l336 lab=select0_a}
C {symbols/wire.sym} 100 4900 0 0 {name=CW17}
C {lab_pin.sym} 100 4900 0 0 {name=l337 lab=select0_b}
C {symbols/wire.sym} 300 4900 0 0 {name=CW18}
C {lab_pin.sym} 300 4900 0 0 {name=l338 lab=select1_a}
C {symbols/wire.sym} 500 4900 0 0 {name=CW19}
C {lab_pin.sym} 500 4900 0 0 {name=l339 lab=select1_b}
C {symbols/wire.sym} 700 4900 0 0 {name=CW20}
C {lab_pin.sym} 700 4900 0 0 {name=l340 lab=select2_a}
C {symbols/wire.sym} 900 4900 0 0 {name=CW21}
C {lab_pin.sym} 900 4900 0 0 {name=l341 lab=select2_b}
C {symbols/wire.sym} 1100 4900 0 0 {name=CW22}
C {lab_pin.sym} 1100 4900 0 0 {name=l342 lab=select3_a}
C {symbols/wire.sym} 1300 4900 0 0 {name=CW23}
C {lab_pin.sym} 1300 4900 0 0 {name=l343 lab=select3_b}
C {symbols/wire.sym} 1500 4900 0 0 {name=CW24}
C {lab_pin.sym} 1500 4900 0 0 {name=l344 lab=select4_a}
C {symbols/wire.sym} 100 4980 0 0 {name=CW25}
C {lab_pin.sym} 100 4980 0 0 {name=l345 lab=select4_b}
C {symbols/wire.sym} 300 4980 0 0 {name=CW26}
C {lab_pin.sym} 300 4980 0 0 {name=l346 lab=stack0_a}
C {symbols/wire.sym} 500 4980 0 0 {name=CW27}
C {lab_pin.sym} 500 4980 0 0 {name=l347 lab=stack0_b}
C {symbols/wire.sym} 700 4980 0 0 {name=CW28}
C {lab_pin.sym} 700 4980 0 0 {name=l348 lab=stack1_a}
C {symbols/wire.sym} 900 4980 0 0 {name=CW29}
C {lab_pin.sym} 900 4980 0 0 {name=l349 lab=stack1_b}
C {symbols/wire.sym} 1100 4980 0 0 {name=CW30}
C {lab_pin.sym} 1100 4980 0 0 {name=l350 lab=stack2_a}
C {symbols/wire.sym} 1300 4980 0 0 {name=CW31}
C {lab_pin.sym} 1300 4980 0 0 {name=l351 lab=stack2_b}
C {symbols/wire.sym} 1500 4980 0 0 {name=CW32}
C {lab_pin.sym} 1500 4980 0 0 {name=l352 lab=stack3_a}
C {symbols/wire.sym} 100 5060 0 0 {name=CW33}
C {lab_pin.sym} 100 5060 0 0 {name=l353 lab=stack3_b}
C {symbols/wire.sym} 300 5060 0 0 {name=CW34}
C {lab_pin.sym} 300 5060 0 0 {name=l354 lab=stack4_a}
C {symbols/wire.sym} 500 5060 0 0 {name=CW35}
C {lab_pin.sym} 500 5060 0 0 {name=l355 lab=stack4_b}
