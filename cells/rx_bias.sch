v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail and trim bias of the four integrators} -420 -240 0 0 0.4 0.4 {}
T {The replica is an rx_integrator with its rx_trim at code 0, both inputs at vref, on window 0. The mean} -420 -190 0 0 0.2 0.2 {}
T {of its outputs at the window end is sampled in UI 1 to 2 and held against the target, and the amplifier} -420 -170 0 0 0.2 0.2 {}
T {moves the tail bias until they agree, so the four integrators' window-end common mode follows the target.} -420 -150 0 0 0.2 0.2 {}
T {While rst is high, control is preset from a copy of the sink and held is tied to the target, so the} -420 -130 0 0 0.2 0.2 {}
T {loop starts near its operating point. The trim sinks run at three times the current of the trim} -420 -110 0 0 0.2 0.2 {}
T {sources, because a sink on a drain that starts the window at 0 V delivers only about a third of it,} -420 -90 0 0 0.2 0.2 {}
T {and the coarse lines at four times the fine ones. The coarse line carries twice the fine line's current,} -420 -70 0 0 0.2 0.2 {}
T {because the drains of slicer 0 and the replica are dumped together as window 2 opens and kick it through} -420 -50 0 0 0.2 0.2 {}
T {the sinks' gate-drain capacitance, and a stiffer line recovers sooner. Each trim line's copy of the tail} -420 -30 0 0 0.2 0.2 {}
T {passes a device like the pair's, gate at vref, so the copy loses the headroom that the tail loses in short} -420 -10 0 0 0.2 0.2 {}
T {mode and the trim's range and steps hold in both modes.} -420 10 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ph1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p4 lab=copy_a}
C {ipin.sym} -400 160 0 0 {name=p5 lab=copy_b}
C {opin.sym} -400 200 0 0 {name=p6 lab=bias}
C {opin.sym} -400 240 0 0 {name=p7 lab=trim_p_fine}
C {opin.sym} -400 280 0 0 {name=p8 lab=trim_n_fine}
C {opin.sym} -400 320 0 0 {name=p9 lab=trim_p_coarse}
C {opin.sym} -400 360 0 0 {name=p10 lab=trim_n_coarse}
C {ipin.sym} -400 400 0 0 {name=p13 lab=vref}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vss}
T {replica load} 0 -10 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 90 0 0 {name=Nload_a model=pmos_lvt nfin=12}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=copy_a}
C {lab_pin.sym} 120 60 0 1 {name=l3 lab=load_tail}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {12 fins: StrongARM input, as in reset} 40 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 90 0 0 {name=Nload_b model=pmos_lvt nfin=12}
C {lab_pin.sym} 560 120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=copy_b}
C {lab_pin.sym} 560 60 0 1 {name=l7 lab=load_tail}
C {lab_pin.sym} 560 90 0 1 {name=l8 lab=vdd}
T {12 fins: StrongARM input, as in reset} 480 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 90 0 0 {name=Nload_tail model=pmos_slvt nfin=16}
C {lab_pin.sym} 1000 120 0 1 {name=l9 lab=load_tail}
C {lab_pin.sym} 960 90 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1000 60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1000 90 0 1 {name=l12 lab=vdd}
T {16 fins: StrongARM tail, held off} 920 140 0 0 0.15 0.15 {}
T {window-end sample} 0 250 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 350 0 0 {name=Nsample_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 120 320 0 1 {name=l13 lab=sample}
C {lab_pin.sym} 80 350 0 0 {name=l14 lab=ph1}
C {lab_pin.sym} 120 380 0 1 {name=l15 lab=copy_a}
C {lab_pin.sym} 120 350 0 1 {name=l16 lab=vss}
T {4 fins: tracks within 1 UI} 40 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 350 0 0 {name=Nsample_c model=nmos_rvt nfin=4}
C {lab_pin.sym} 560 320 0 1 {name=l17 lab=sample}
C {lab_pin.sym} 520 350 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} 560 380 0 1 {name=l19 lab=copy_b}
C {lab_pin.sym} 560 350 0 1 {name=l20 lab=vss}
T {4 fins: matched to Nsample_a} 480 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 350 0 0 {name=Nsample_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 1000 320 0 1 {name=l21 lab=held}
C {lab_pin.sym} 960 350 0 0 {name=l22 lab=ph0}
C {lab_pin.sym} 1000 380 0 1 {name=l23 lab=sample}
C {lab_pin.sym} 1000 350 0 1 {name=l24 lab=vss}
T {4 fins rvt: little leakage while holding} 920 400 0 0 0.15 0.15 {}
C {symbols/cap.sym} 1420 350 0 0 {name=Chold value=1f}
C {lab_pin.sym} 1420 320 0 1 {name=l25 lab=held}
C {lab_pin.sym} 1420 380 0 1 {name=l26 lab=vss}
T {1f: takes most of each new sample} 1360 400 0 0 0.15 0.15 {}
C {symbols/res.sym} 1860 350 0 0 {name=Rstart value=10meg}
C {lab_pin.sym} 1860 320 0 1 {name=l27 lab=held}
C {lab_pin.sym} 1860 380 0 1 {name=l28 lab=target}
T {10meg: operating point at the target, 10 ns} 1800 400 0 0 0.15 0.15 {}
T {error amplifier} 0 510 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 610 0 0 {name=Nsource_1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 120 640 0 1 {name=l29 lab=source_1}
C {lab_pin.sym} 80 610 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 120 580 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l32 lab=vdd}
T {2 fins: two in series, about 10 uA} 40 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 610 0 0 {name=Nsource_2 model=pmos_rvt nfin=2}
C {lab_pin.sym} 560 640 0 1 {name=l33 lab=sense}
C {lab_pin.sym} 520 610 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 560 580 0 1 {name=l35 lab=source_1}
C {lab_pin.sym} 560 610 0 1 {name=l36 lab=vdd}
T {2 fins: two in series, about 10 uA} 480 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 610 0 0 {name=Nerror_a_1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1000 640 0 1 {name=l37 lab=sense_a}
C {lab_pin.sym} 960 610 0 0 {name=l38 lab=held}
C {lab_pin.sym} 1000 580 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 1000 610 0 1 {name=l40 lab=vdd}
T {4 fins lvt: stacked for gain} 920 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 610 0 0 {name=Nerror_a_2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1440 640 0 1 {name=l41 lab=control}
C {lab_pin.sym} 1400 610 0 0 {name=l42 lab=held}
C {lab_pin.sym} 1440 580 0 1 {name=l43 lab=sense_a}
C {lab_pin.sym} 1440 610 0 1 {name=l44 lab=vdd}
T {4 fins lvt: stacked for gain} 1360 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 610 0 0 {name=Nerror_b_1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1880 640 0 1 {name=l45 lab=sense_b}
C {lab_pin.sym} 1840 610 0 0 {name=l46 lab=target}
C {lab_pin.sym} 1880 580 0 1 {name=l47 lab=sense}
C {lab_pin.sym} 1880 610 0 1 {name=l48 lab=vdd}
T {4 fins: matched to Nerror_a_1} 1800 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 870 0 0 {name=Nerror_b_2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 120 900 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 80 870 0 0 {name=l50 lab=target}
C {lab_pin.sym} 120 840 0 1 {name=l51 lab=sense_b}
C {lab_pin.sym} 120 870 0 1 {name=l52 lab=vdd}
T {4 fins: matched to Nerror_a_2} 40 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 870 0 0 {name=Nmirror_a_1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 840 0 1 {name=l53 lab=control}
C {lab_pin.sym} 520 870 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 560 900 0 1 {name=l55 lab=mirror_a}
C {lab_pin.sym} 560 870 0 1 {name=l56 lab=vss}
T {2 fins: stacked for gain} 480 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 870 0 0 {name=Nmirror_a_2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 840 0 1 {name=l57 lab=mirror_a}
C {lab_pin.sym} 960 870 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 1000 900 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1000 870 0 1 {name=l60 lab=vss}
T {2 fins: stacked for gain} 920 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 870 0 0 {name=Nmirror_b_1 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 840 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 1400 870 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 1440 900 0 1 {name=l63 lab=mirror_b}
C {lab_pin.sym} 1440 870 0 1 {name=l64 lab=vss}
T {2 fins: matched to Nmirror_a_1} 1360 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 870 0 0 {name=Nmirror_b_2 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1880 840 0 1 {name=l65 lab=mirror_b}
C {lab_pin.sym} 1840 870 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 1880 900 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1880 870 0 1 {name=l68 lab=vss}
T {2 fins: matched to Nmirror_a_2} 1800 920 0 0 0.15 0.15 {}
C {symbols/cap.sym} 100 1130 0 0 {name=Ccontrol value=50f}
C {lab_pin.sym} 100 1100 0 1 {name=l69 lab=control}
C {lab_pin.sym} 100 1160 0 1 {name=l70 lab=vss}
T {50f: settles in 1 ns, rings little at ff} 40 1180 0 0 0.15 0.15 {}
T {tail bias} 0 1290 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 1390 0 0 {name=Nsink_1 model=nmos_slvt nfin=12}
C {lab_pin.sym} 120 1360 0 1 {name=l71 lab=bias}
C {lab_pin.sym} 80 1390 0 0 {name=l72 lab=control}
C {lab_pin.sym} 120 1420 0 1 {name=l73 lab=sink}
C {lab_pin.sym} 120 1390 0 1 {name=l74 lab=vss}
T {12 fins: gate near the mirror's at tt} 40 1440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1390 0 0 {name=Nsink_2 model=nmos_slvt nfin=12}
C {lab_pin.sym} 560 1360 0 1 {name=l75 lab=sink}
C {lab_pin.sym} 520 1390 0 0 {name=l76 lab=control}
C {lab_pin.sym} 560 1420 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 560 1390 0 1 {name=l78 lab=vss}
T {12 fins: gate near the mirror's at tt} 480 1440 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 1390 0 0 {name=Ndiode model=pmos_slvt nfin=60}
C {lab_pin.sym} 1000 1420 0 1 {name=l79 lab=bias}
C {lab_pin.sym} 960 1390 0 0 {name=l80 lab=bias}
C {lab_pin.sym} 1000 1360 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1000 1390 0 1 {name=l82 lab=vdd}
T {60 fins: one tail's current} 920 1440 0 0 0.15 0.15 {}
C {symbols/cap.sym} 1420 1390 0 0 {name=Cbias value=50f}
C {lab_pin.sym} 1420 1360 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 1420 0 1 {name=l84 lab=bias}
T {50f: takes the tails' gate kicks} 1360 1440 0 0 0.15 0.15 {}
C {symbols/res.sym} 1860 1390 0 0 {name=Rtop value=38k}
C {lab_pin.sym} 1860 1360 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1860 1420 0 1 {name=l86 lab=target}
T {38k: target 0.177 of vdd} 1800 1440 0 0 0.15 0.15 {}
C {symbols/res.sym} 100 1650 0 0 {name=Rbottom value=8.18k}
C {lab_pin.sym} 100 1620 0 1 {name=l87 lab=target}
C {lab_pin.sym} 100 1680 0 1 {name=l88 lab=vss}
T {8.18k: target 0.177 of vdd} 40 1700 0 0 0.15 0.15 {}
C {symbols/cap.sym} 540 1650 0 0 {name=Ctarget value=5f}
C {lab_pin.sym} 540 1620 0 1 {name=l89 lab=target}
C {lab_pin.sym} 540 1680 0 1 {name=l90 lab=vss}
T {5f: target settled in 50 ps} 480 1700 0 0 0.15 0.15 {}
T {trim bias} 0 1810 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 1910 0 0 {name=Ntrim_fine model=pmos_slvt nfin=17}
C {lab_pin.sym} 120 1940 0 1 {name=l91 lab=fine_top}
C {lab_pin.sym} 80 1910 0 0 {name=l92 lab=bias}
C {lab_pin.sym} 120 1880 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 120 1910 0 1 {name=l94 lab=vdd}
T {17 fins: a trim range over 50 mV at ff, behind Ncopy_fine's drop} 40 1960 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1910 0 0 {name=Ntrim_n_fine model=nmos_slvt nfin=32}
C {lab_pin.sym} 560 1880 0 1 {name=l95 lab=trim_n_fine}
C {lab_pin.sym} 520 1910 0 0 {name=l96 lab=trim_n_fine}
C {lab_pin.sym} 560 1940 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 560 1910 0 1 {name=l98 lab=vss}
T {32 fins: fine sinks at 15/32 of the tail density} 480 1960 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1910 0 0 {name=Nmirror_fine model=nmos_slvt nfin=21}
C {lab_pin.sym} 1000 1880 0 1 {name=l99 lab=trim_p_fine}
C {lab_pin.sym} 960 1910 0 0 {name=l100 lab=trim_n_fine}
C {lab_pin.sym} 1000 1940 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1000 1910 0 1 {name=l102 lab=vss}
T {21 fins: sources at a third of the sink current} 920 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1910 0 0 {name=Ntrim_p_fine model=pmos_slvt nfin=64}
C {lab_pin.sym} 1440 1940 0 1 {name=l103 lab=trim_p_fine}
C {lab_pin.sym} 1400 1910 0 0 {name=l104 lab=trim_p_fine}
C {lab_pin.sym} 1440 1880 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1440 1910 0 1 {name=l106 lab=vdd}
T {64 fins: fine sources at 0.154 of the tail density} 1360 1960 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1910 0 0 {name=Ntrim_coarse model=pmos_slvt nfin=34}
C {lab_pin.sym} 1880 1940 0 1 {name=l107 lab=coarse_top}
C {lab_pin.sym} 1840 1910 0 0 {name=l108 lab=bias}
C {lab_pin.sym} 1880 1880 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1880 1910 0 1 {name=l110 lab=vdd}
T {34 fins: twice the fine current, a stiffer line} 1800 1960 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 2170 0 0 {name=Ntrim_n_coarse model=nmos_slvt nfin=16}
C {lab_pin.sym} 120 2140 0 1 {name=l111 lab=trim_n_coarse}
C {lab_pin.sym} 80 2170 0 0 {name=l112 lab=trim_n_coarse}
C {lab_pin.sym} 120 2200 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 120 2170 0 1 {name=l114 lab=vss}
T {16 fins: four times the fine density} 40 2220 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2170 0 0 {name=Nmirror_coarse model=nmos_slvt nfin=10}
C {lab_pin.sym} 560 2140 0 1 {name=l115 lab=trim_p_coarse}
C {lab_pin.sym} 520 2170 0 0 {name=l116 lab=trim_n_coarse}
C {lab_pin.sym} 560 2200 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 560 2170 0 1 {name=l118 lab=vss}
T {10 fins: sources at a third of the sink current} 480 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2170 0 0 {name=Ntrim_p_coarse model=pmos_slvt nfin=30}
C {lab_pin.sym} 1000 2200 0 1 {name=l119 lab=trim_p_coarse}
C {lab_pin.sym} 960 2170 0 0 {name=l120 lab=trim_p_coarse}
C {lab_pin.sym} 1000 2140 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1000 2170 0 1 {name=l122 lab=vdd}
T {30 fins: four times the fine density} 920 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 2170 0 0 {name=Ncopy_fine model=pmos_rvt nfin=27}
C {lab_pin.sym} 1440 2140 0 1 {name=l301 lab=fine_top}
C {lab_pin.sym} 1400 2170 0 0 {name=l302 lab=vref}
C {lab_pin.sym} 1440 2200 0 1 {name=l303 lab=trim_n_fine}
C {lab_pin.sym} 1440 2170 0 1 {name=l304 lab=vdd}
T {27 fins rvt: the pair's density, gate at vref, the tail's drop in each mode} 1360 2220 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 2170 0 0 {name=Ncopy_coarse model=pmos_rvt nfin=54}
C {lab_pin.sym} 1880 2140 0 1 {name=l305 lab=coarse_top}
C {lab_pin.sym} 1840 2170 0 0 {name=l306 lab=vref}
C {lab_pin.sym} 1880 2200 0 1 {name=l307 lab=trim_n_coarse}
C {lab_pin.sym} 1880 2170 0 1 {name=l308 lab=vdd}
T {54 fins rvt: twice Ncopy_fine} 1800 2220 0 0 0.15 0.15 {}
T {start-up preset} 0 2330 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 2430 0 0 {name=Nreset_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 2460 0 1 {name=l123 lab=rst_bar}
C {lab_pin.sym} 80 2430 0 0 {name=l124 lab=rst}
C {lab_pin.sym} 120 2400 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 120 2430 0 1 {name=l126 lab=vdd}
T {1 fin: static select} 40 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2430 0 0 {name=Nreset_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 2400 0 1 {name=l127 lab=rst_bar}
C {lab_pin.sym} 520 2430 0 0 {name=l128 lab=rst}
C {lab_pin.sym} 560 2460 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 560 2430 0 1 {name=l130 lab=vss}
T {1 fin: static select} 480 2480 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 2430 0 0 {name=Nheader model=pmos_slvt nfin=16}
C {lab_pin.sym} 1000 2460 0 1 {name=l131 lab=preset_top}
C {lab_pin.sym} 960 2430 0 0 {name=l132 lab=rst_bar}
C {lab_pin.sym} 1000 2400 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1000 2430 0 1 {name=l134 lab=vdd}
T {16 fins: little drop at 80 uA} 920 2480 0 0 0.15 0.15 {}
C {symbols/res.sym} 1420 2430 0 0 {name=Rpreset value=5.4k}
C {lab_pin.sym} 1420 2400 0 1 {name=l135 lab=preset_top}
C {lab_pin.sym} 1420 2460 0 1 {name=l136 lab=preset}
T {5.4k: sink current near the loop's at tt} 1360 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 2430 0 0 {name=Npreset_diode_1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 1880 2400 0 1 {name=l137 lab=preset}
C {lab_pin.sym} 1840 2430 0 0 {name=l138 lab=preset}
C {lab_pin.sym} 1880 2460 0 1 {name=l139 lab=preset_middle}
C {lab_pin.sym} 1880 2430 0 1 {name=l140 lab=vss}
T {24 fins: twice Nsink_1, for speed} 1800 2480 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 2690 0 0 {name=Npreset_diode_2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 120 2660 0 1 {name=l141 lab=preset_middle}
C {lab_pin.sym} 80 2690 0 0 {name=l142 lab=preset}
C {lab_pin.sym} 120 2720 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 120 2690 0 1 {name=l144 lab=vss}
T {24 fins: twice Nsink_2, for speed} 40 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 2690 0 0 {name=Npreset model=nmos_slvt nfin=8}
C {lab_pin.sym} 560 2660 0 1 {name=l145 lab=control}
C {lab_pin.sym} 520 2690 0 0 {name=l146 lab=rst}
C {lab_pin.sym} 560 2720 0 1 {name=l147 lab=preset}
C {lab_pin.sym} 560 2690 0 1 {name=l148 lab=vss}
T {8 fins: control preset within 0.3 ns} 480 2740 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 2690 0 0 {name=Npreset_held model=nmos_slvt nfin=2}
C {lab_pin.sym} 1000 2660 0 1 {name=l149 lab=held}
C {lab_pin.sym} 960 2690 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 1000 2720 0 1 {name=l151 lab=target}
C {lab_pin.sym} 1000 2690 0 1 {name=l152 lab=vss}
T {2 fins: no error while preset} 920 2740 0 0 0.15 0.15 {}
T {wire loads} 0 2850 0 0 0.3 0.3 {}
T {one cwire*slicer_wire on every local net} 0 2880 0 0 0.15 0.15 {}
C {symbols/slicer_wire.sym} 100 2920 0 0 {name=CW1}
C {lab_pin.sym} 100 2920 0 0 {name=l153 lab=load_tail}
C {symbols/slicer_wire.sym} 300 2920 0 0 {name=CW2}
C {lab_pin.sym} 300 2920 0 0 {name=l154 lab=sample}
C {symbols/slicer_wire.sym} 500 2920 0 0 {name=CW3}
C {lab_pin.sym} 500 2920 0 0 {name=l155 lab=held}
C {symbols/slicer_wire.sym} 700 2920 0 0 {name=CW4}
C {lab_pin.sym} 700 2920 0 0 {name=l156 lab=target}
C {symbols/slicer_wire.sym} 900 2920 0 0 {name=CW5}
C {lab_pin.sym} 900 2920 0 0 {name=l157 lab=source_1}
C {symbols/slicer_wire.sym} 1100 2920 0 0 {name=CW6}
C {lab_pin.sym} 1100 2920 0 0 {name=l158 lab=sense}
C {symbols/slicer_wire.sym} 1300 2920 0 0 {name=CW7}
C {lab_pin.sym} 1300 2920 0 0 {name=l159 lab=sense_a}
C {symbols/slicer_wire.sym} 1500 2920 0 0 {name=CW8}
C {lab_pin.sym} 1500 2920 0 0 {name=l160 lab=control}
C {symbols/slicer_wire.sym} 100 3000 0 0 {name=CW9}
C {lab_pin.sym} 100 3000 0 0 {name=l161 lab=sense_b}
C {symbols/slicer_wire.sym} 300 3000 0 0 {name=CW10}
C {lab_pin.sym} 300 3000 0 0 {name=l162 lab=mirror}
C {symbols/slicer_wire.sym} 500 3000 0 0 {name=CW11}
C {lab_pin.sym} 500 3000 0 0 {name=l163 lab=mirror_a}
C {symbols/slicer_wire.sym} 700 3000 0 0 {name=CW12}
C {lab_pin.sym} 700 3000 0 0 {name=l164 lab=mirror_b}
C {symbols/slicer_wire.sym} 900 3000 0 0 {name=CW13}
C {lab_pin.sym} 900 3000 0 0 {name=l165 lab=sink}
C {symbols/slicer_wire.sym} 1100 3000 0 0 {name=CW14}
C {lab_pin.sym} 1100 3000 0 0 {name=l166 lab=rst_bar}
C {symbols/slicer_wire.sym} 1300 3000 0 0 {name=CW15}
C {lab_pin.sym} 1300 3000 0 0 {name=l167 lab=preset_top}
C {symbols/slicer_wire.sym} 1500 3000 0 0 {name=CW16}
C {lab_pin.sym} 1500 3000 0 0 {name=l168 lab=preset}
C {symbols/slicer_wire.sym} 100 3080 0 0 {name=CW17}
C {lab_pin.sym} 100 3080 0 0 {name=l169 lab=preset_middle}
C {symbols/slicer_wire.sym} 1100 3160 0 0 {name=CW31}
C {lab_pin.sym} 1100 3160 0 0 {name=l309 lab=fine_top}
C {symbols/slicer_wire.sym} 1300 3160 0 0 {name=CW32}
C {lab_pin.sym} 1300 3160 0 0 {name=l310 lab=coarse_top}
