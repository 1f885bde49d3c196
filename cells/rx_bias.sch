v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail bias of the four integrators} -420 -200 0 0 0.4 0.4 {}
T {The replica's window-end voltage is sampled in UI 1 to 2 and held against the target, and the amplifier} -420 -150 0 0 0.2 0.2 {}
T {moves the tail bias until they agree. The replica sees the same phases, caps and vref as the four} -420 -130 0 0 0.2 0.2 {}
T {integrators, so their window-end common mode follows the target at every corner and mode.} -420 -110 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ph0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ph1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ph2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ph3}
C {opin.sym} -400 200 0 0 {name=p6 lab=bias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {replica integrator, window 0, inputs at vref} 0 -10 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 90 0 0 {name=Ntail model=pmos_slvt nfin=60}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=common}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 120 60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {60 fins: the integrator tail with its trim units} 40 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 90 0 0 {name=Nreplica_a model=pmos_lvt nfin=32}
C {lab_pin.sym} 560 120 0 1 {name=l5 lab=drain_a}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 560 60 0 1 {name=l7 lab=common}
C {lab_pin.sym} 560 90 0 1 {name=l8 lab=vdd}
T {32 fins: copy of Ninput_a} 480 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 90 0 0 {name=Nreplica_b model=pmos_lvt nfin=32}
C {lab_pin.sym} 1000 120 0 1 {name=l9 lab=drain_b}
C {lab_pin.sym} 960 90 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 1000 60 0 1 {name=l11 lab=common}
C {lab_pin.sym} 1000 90 0 1 {name=l12 lab=vdd}
T {32 fins: copy of Ninput_b} 920 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 90 0 0 {name=Nsteer_a model=pmos_slvt nfin=15}
C {lab_pin.sym} 1440 120 0 1 {name=l13 lab=drain_a}
C {lab_pin.sym} 1400 90 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1440 60 0 1 {name=l15 lab=common}
C {lab_pin.sym} 1440 90 0 1 {name=l16 lab=vdd}
T {15 fins: the trim switches, held off} 1360 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 90 0 0 {name=Nsteer_b model=pmos_slvt nfin=15}
C {lab_pin.sym} 1880 120 0 1 {name=l17 lab=drain_b}
C {lab_pin.sym} 1840 90 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1880 60 0 1 {name=l19 lab=common}
C {lab_pin.sym} 1880 90 0 1 {name=l20 lab=vdd}
T {15 fins: the trim switches, held off} 1800 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 350 0 0 {name=Nopen_a model=nmos_slvt nfin=12}
C {lab_pin.sym} 120 320 0 1 {name=l21 lab=drain_a}
C {lab_pin.sym} 80 350 0 0 {name=l22 lab=ph0}
C {lab_pin.sym} 120 380 0 1 {name=l23 lab=middle_a}
C {lab_pin.sym} 120 350 0 1 {name=l24 lab=vss}
T {12 fins: copy} 40 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 350 0 0 {name=Nclose_a model=nmos_slvt nfin=12}
C {lab_pin.sym} 560 320 0 1 {name=l25 lab=middle_a}
C {lab_pin.sym} 520 350 0 0 {name=l26 lab=ph3}
C {lab_pin.sym} 560 380 0 1 {name=l27 lab=copy_a}
C {lab_pin.sym} 560 350 0 1 {name=l28 lab=vss}
T {12 fins: copy} 480 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 350 0 0 {name=Ndump_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 320 0 1 {name=l29 lab=drain_a}
C {lab_pin.sym} 960 350 0 0 {name=l30 lab=ph2}
C {lab_pin.sym} 1000 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1000 350 0 1 {name=l32 lab=vss}
T {4 fins: copy} 920 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 350 0 0 {name=Nbleed_a model=nmos_rvt nfin=1}
C {lab_pin.sym} 1440 320 0 1 {name=l33 lab=drain_a}
C {lab_pin.sym} 1400 350 0 0 {name=l34 lab=ph1}
C {lab_pin.sym} 1440 380 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1440 350 0 1 {name=l36 lab=vss}
T {1 fin: copy} 1360 400 0 0 0.15 0.15 {}
C {symbols/cap.sym} 1860 350 0 0 {name=Cint_a value=4f}
C {lab_pin.sym} 1860 320 0 1 {name=l37 lab=copy_a}
C {lab_pin.sym} 1860 380 0 1 {name=l38 lab=vss}
T {4f: copy} 1800 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 610 0 0 {name=Nreset_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 120 580 0 1 {name=l39 lab=copy_a}
C {lab_pin.sym} 80 610 0 0 {name=l40 lab=ph2}
C {lab_pin.sym} 120 640 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 120 610 0 1 {name=l42 lab=vss}
T {4 fins: copy} 40 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 610 0 0 {name=Nload_a model=pmos_lvt nfin=12}
C {lab_pin.sym} 560 640 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 610 0 0 {name=l44 lab=copy_a}
C {lab_pin.sym} 560 580 0 1 {name=l45 lab=load_tail}
C {lab_pin.sym} 560 610 0 1 {name=l46 lab=vdd}
T {12 fins: StrongARM input, as in reset} 480 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 610 0 0 {name=Nopen_b model=nmos_slvt nfin=12}
C {lab_pin.sym} 1000 580 0 1 {name=l47 lab=drain_b}
C {lab_pin.sym} 960 610 0 0 {name=l48 lab=ph0}
C {lab_pin.sym} 1000 640 0 1 {name=l49 lab=middle_b}
C {lab_pin.sym} 1000 610 0 1 {name=l50 lab=vss}
T {12 fins: copy} 920 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 610 0 0 {name=Nclose_b model=nmos_slvt nfin=12}
C {lab_pin.sym} 1440 580 0 1 {name=l51 lab=middle_b}
C {lab_pin.sym} 1400 610 0 0 {name=l52 lab=ph3}
C {lab_pin.sym} 1440 640 0 1 {name=l53 lab=copy_b}
C {lab_pin.sym} 1440 610 0 1 {name=l54 lab=vss}
T {12 fins: copy} 1360 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 610 0 0 {name=Ndump_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 580 0 1 {name=l55 lab=drain_b}
C {lab_pin.sym} 1840 610 0 0 {name=l56 lab=ph2}
C {lab_pin.sym} 1880 640 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1880 610 0 1 {name=l58 lab=vss}
T {4 fins: copy} 1800 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 870 0 0 {name=Nbleed_b model=nmos_rvt nfin=1}
C {lab_pin.sym} 120 840 0 1 {name=l59 lab=drain_b}
C {lab_pin.sym} 80 870 0 0 {name=l60 lab=ph1}
C {lab_pin.sym} 120 900 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 120 870 0 1 {name=l62 lab=vss}
T {1 fin: copy} 40 920 0 0 0.15 0.15 {}
C {symbols/cap.sym} 540 870 0 0 {name=Cint_b value=4f}
C {lab_pin.sym} 540 840 0 1 {name=l63 lab=copy_b}
C {lab_pin.sym} 540 900 0 1 {name=l64 lab=vss}
T {4f: copy} 480 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 870 0 0 {name=Nreset_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 1000 840 0 1 {name=l65 lab=copy_b}
C {lab_pin.sym} 960 870 0 0 {name=l66 lab=ph2}
C {lab_pin.sym} 1000 900 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1000 870 0 1 {name=l68 lab=vss}
T {4 fins: copy} 920 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 870 0 0 {name=Nload_b model=pmos_lvt nfin=12}
C {lab_pin.sym} 1440 900 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1400 870 0 0 {name=l70 lab=copy_b}
C {lab_pin.sym} 1440 840 0 1 {name=l71 lab=load_tail}
C {lab_pin.sym} 1440 870 0 1 {name=l72 lab=vdd}
T {12 fins: StrongARM input, as in reset} 1360 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 870 0 0 {name=Nload_tail model=pmos_slvt nfin=16}
C {lab_pin.sym} 1880 900 0 1 {name=l73 lab=load_tail}
C {lab_pin.sym} 1840 870 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1880 840 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1880 870 0 1 {name=l76 lab=vdd}
T {16 fins: StrongARM tail, held off} 1800 920 0 0 0.15 0.15 {}
T {window-end sample} 0 1030 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 1130 0 0 {name=Nsample_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 120 1100 0 1 {name=l77 lab=sample}
C {lab_pin.sym} 80 1130 0 0 {name=l78 lab=ph1}
C {lab_pin.sym} 120 1160 0 1 {name=l79 lab=copy_a}
C {lab_pin.sym} 120 1130 0 1 {name=l80 lab=vss}
T {4 fins: tracks within 1 UI} 40 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1130 0 0 {name=Nsample_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 560 1100 0 1 {name=l81 lab=held}
C {lab_pin.sym} 520 1130 0 0 {name=l82 lab=ph0}
C {lab_pin.sym} 560 1160 0 1 {name=l83 lab=sample}
C {lab_pin.sym} 560 1130 0 1 {name=l84 lab=vss}
T {4 fins rvt: little leakage while holding} 480 1180 0 0 0.15 0.15 {}
C {symbols/cap.sym} 980 1130 0 0 {name=Chold value=5f}
C {lab_pin.sym} 980 1100 0 1 {name=l85 lab=held}
C {lab_pin.sym} 980 1160 0 1 {name=l86 lab=vss}
T {5f: like the integrating cap} 920 1180 0 0 0.15 0.15 {}
C {symbols/res.sym} 1420 1130 0 0 {name=Rstart value=2meg}
C {lab_pin.sym} 1420 1100 0 1 {name=l87 lab=held}
C {lab_pin.sym} 1420 1160 0 1 {name=l88 lab=target}
T {2meg: operating point at the target, 10 ns} 1360 1180 0 0 0.15 0.15 {}
T {error amplifier} 0 1290 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 1390 0 0 {name=Nsource_1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 1420 0 1 {name=l89 lab=source_1}
C {lab_pin.sym} 80 1390 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 120 1360 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1390 0 1 {name=l92 lab=vdd}
T {2 fins: two in series, about 10 uA} 40 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 1390 0 0 {name=Nsource_2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 560 1420 0 1 {name=l93 lab=sense}
C {lab_pin.sym} 520 1390 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 560 1360 0 1 {name=l95 lab=source_1}
C {lab_pin.sym} 560 1390 0 1 {name=l96 lab=vdd}
T {2 fins: two in series, about 10 uA} 480 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1390 0 0 {name=Nerror_a_1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1000 1420 0 1 {name=l97 lab=sense_a}
C {lab_pin.sym} 960 1390 0 0 {name=l98 lab=held}
C {lab_pin.sym} 1000 1360 0 1 {name=l99 lab=sense}
C {lab_pin.sym} 1000 1390 0 1 {name=l100 lab=vdd}
T {4 fins lvt: stacked for gain} 920 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1390 0 0 {name=Nerror_a_2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1440 1420 0 1 {name=l101 lab=control}
C {lab_pin.sym} 1400 1390 0 0 {name=l102 lab=held}
C {lab_pin.sym} 1440 1360 0 1 {name=l103 lab=sense_a}
C {lab_pin.sym} 1440 1390 0 1 {name=l104 lab=vdd}
T {4 fins lvt: stacked for gain} 1360 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1390 0 0 {name=Nerror_b_1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1880 1420 0 1 {name=l105 lab=sense_b}
C {lab_pin.sym} 1840 1390 0 0 {name=l106 lab=target}
C {lab_pin.sym} 1880 1360 0 1 {name=l107 lab=sense}
C {lab_pin.sym} 1880 1390 0 1 {name=l108 lab=vdd}
T {4 fins: matched to Nerror_a_1} 1800 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1650 0 0 {name=Nerror_b_2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 120 1680 0 1 {name=l109 lab=mirror}
C {lab_pin.sym} 80 1650 0 0 {name=l110 lab=target}
C {lab_pin.sym} 120 1620 0 1 {name=l111 lab=sense_b}
C {lab_pin.sym} 120 1650 0 1 {name=l112 lab=vdd}
T {4 fins: matched to Nerror_a_2} 40 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1650 0 0 {name=Nmirror_a_1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 1620 0 1 {name=l113 lab=control}
C {lab_pin.sym} 520 1650 0 0 {name=l114 lab=mirror}
C {lab_pin.sym} 560 1680 0 1 {name=l115 lab=mirror_a}
C {lab_pin.sym} 560 1650 0 1 {name=l116 lab=vss}
T {2 fins: stacked for gain} 480 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1650 0 0 {name=Nmirror_a_2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 1620 0 1 {name=l117 lab=mirror_a}
C {lab_pin.sym} 960 1650 0 0 {name=l118 lab=mirror}
C {lab_pin.sym} 1000 1680 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1000 1650 0 1 {name=l120 lab=vss}
T {2 fins: stacked for gain} 920 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1650 0 0 {name=Nmirror_b_1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 1620 0 1 {name=l121 lab=mirror}
C {lab_pin.sym} 1400 1650 0 0 {name=l122 lab=mirror}
C {lab_pin.sym} 1440 1680 0 1 {name=l123 lab=mirror_b}
C {lab_pin.sym} 1440 1650 0 1 {name=l124 lab=vss}
T {2 fins: matched to Nmirror_a_1} 1360 1700 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 1650 0 0 {name=Nmirror_b_2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 1620 0 1 {name=l125 lab=mirror_b}
C {lab_pin.sym} 1840 1650 0 0 {name=l126 lab=mirror}
C {lab_pin.sym} 1880 1680 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1880 1650 0 1 {name=l128 lab=vss}
T {2 fins: matched to Nmirror_a_2} 1800 1700 0 0 0.15 0.15 {}
C {symbols/cap.sym} 100 1910 0 0 {name=Ccontrol value=75f}
C {lab_pin.sym} 100 1880 0 1 {name=l129 lab=control}
C {lab_pin.sym} 100 1940 0 1 {name=l130 lab=vss}
T {75f: settles in 5 ns, rings little at ff} 40 1960 0 0 0.15 0.15 {}
T {tail bias} 0 2070 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 2170 0 0 {name=Nsink_1 model=nmos_slvt nfin=8}
C {lab_pin.sym} 120 2140 0 1 {name=l131 lab=bias}
C {lab_pin.sym} 80 2170 0 0 {name=l132 lab=control}
C {lab_pin.sym} 120 2200 0 1 {name=l133 lab=sink}
C {lab_pin.sym} 120 2170 0 1 {name=l134 lab=vss}
T {8 fins: gate near the mirror's at tt} 40 2220 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2170 0 0 {name=Nsink_2 model=nmos_slvt nfin=8}
C {lab_pin.sym} 560 2140 0 1 {name=l135 lab=sink}
C {lab_pin.sym} 520 2170 0 0 {name=l136 lab=control}
C {lab_pin.sym} 560 2200 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 560 2170 0 1 {name=l138 lab=vss}
T {8 fins: gate near the mirror's at tt} 480 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2170 0 0 {name=Ndiode model=pmos_slvt nfin=60}
C {lab_pin.sym} 1000 2200 0 1 {name=l139 lab=bias}
C {lab_pin.sym} 960 2170 0 0 {name=l140 lab=bias}
C {lab_pin.sym} 1000 2140 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1000 2170 0 1 {name=l142 lab=vdd}
T {60 fins: one tail's current} 920 2220 0 0 0.15 0.15 {}
C {symbols/cap.sym} 1420 2170 0 0 {name=Cbias value=50f}
C {lab_pin.sym} 1420 2140 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1420 2200 0 1 {name=l144 lab=bias}
T {50f: takes the tails' gate kicks} 1360 2220 0 0 0.15 0.15 {}
C {symbols/res.sym} 1860 2170 0 0 {name=Rtop value=150k}
C {lab_pin.sym} 1860 2140 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1860 2200 0 1 {name=l146 lab=target}
T {150k: target 0.2 of vdd} 1800 2220 0 0 0.15 0.15 {}
C {symbols/res.sym} 100 2430 0 0 {name=Rbottom value=38k}
C {lab_pin.sym} 100 2400 0 1 {name=l147 lab=target}
C {lab_pin.sym} 100 2460 0 1 {name=l148 lab=vss}
T {38k: target 0.2 of vdd} 40 2480 0 0 0.15 0.15 {}
C {symbols/cap.sym} 540 2430 0 0 {name=Ctarget value=20f}
C {lab_pin.sym} 540 2400 0 1 {name=l149 lab=target}
C {lab_pin.sym} 540 2460 0 1 {name=l150 lab=vss}
T {20f: quiet target} 480 2480 0 0 0.15 0.15 {}
T {wire loads} 0 2590 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 2620 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 2660 0 0 {name=CW1}
C {lab_pin.sym} 100 2660 0 0 {name=l151 lab=common}
C {symbols/wire.sym} 300 2660 0 0 {name=CW2}
C {lab_pin.sym} 300 2660 0 0 {name=l152 lab=drain_a}
C {symbols/wire.sym} 500 2660 0 0 {name=CW3}
C {lab_pin.sym} 500 2660 0 0 {name=l153 lab=drain_b}
C {symbols/wire.sym} 700 2660 0 0 {name=CW4}
C {lab_pin.sym} 700 2660 0 0 {name=l154 lab=middle_a}
C {symbols/wire.sym} 900 2660 0 0 {name=CW5}
C {lab_pin.sym} 900 2660 0 0 {name=l155 lab=middle_b}
C {symbols/wire.sym} 1100 2660 0 0 {name=CW6}
C {lab_pin.sym} 1100 2660 0 0 {name=l156 lab=copy_a}
C {symbols/wire.sym} 1300 2660 0 0 {name=CW7}
C {lab_pin.sym} 1300 2660 0 0 {name=l157 lab=copy_b}
C {symbols/wire.sym} 1500 2660 0 0 {name=CW8}
C {lab_pin.sym} 1500 2660 0 0 {name=l158 lab=load_tail}
C {symbols/wire.sym} 100 2740 0 0 {name=CW9}
C {lab_pin.sym} 100 2740 0 0 {name=l159 lab=sample}
C {symbols/wire.sym} 300 2740 0 0 {name=CW10}
C {lab_pin.sym} 300 2740 0 0 {name=l160 lab=held}
C {symbols/wire.sym} 500 2740 0 0 {name=CW11}
C {lab_pin.sym} 500 2740 0 0 {name=l161 lab=source_1}
C {symbols/wire.sym} 700 2740 0 0 {name=CW12}
C {lab_pin.sym} 700 2740 0 0 {name=l162 lab=sense}
C {symbols/wire.sym} 900 2740 0 0 {name=CW13}
C {lab_pin.sym} 900 2740 0 0 {name=l163 lab=sense_a}
C {symbols/wire.sym} 1100 2740 0 0 {name=CW14}
C {lab_pin.sym} 1100 2740 0 0 {name=l164 lab=sense_b}
C {symbols/wire.sym} 1300 2740 0 0 {name=CW15}
C {lab_pin.sym} 1300 2740 0 0 {name=l165 lab=mirror_a}
C {symbols/wire.sym} 1500 2740 0 0 {name=CW16}
C {lab_pin.sym} 1500 2740 0 0 {name=l166 lab=mirror_b}
C {symbols/wire.sym} 100 2820 0 0 {name=CW17}
C {lab_pin.sym} 100 2820 0 0 {name=l167 lab=control}
C {symbols/wire.sym} 300 2820 0 0 {name=CW18}
C {lab_pin.sym} 300 2820 0 0 {name=l168 lab=mirror}
C {symbols/wire.sym} 500 2820 0 0 {name=CW19}
C {lab_pin.sym} 500 2820 0 0 {name=l169 lab=sink}
C {symbols/wire.sym} 700 2820 0 0 {name=CW20}
C {lab_pin.sym} 700 2820 0 0 {name=l170 lab=bias}
C {symbols/wire.sym} 900 2820 0 0 {name=CW21}
C {lab_pin.sym} 900 2820 0 0 {name=l171 lab=target}
