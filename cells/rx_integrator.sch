v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrating front end of one slicer} -420 -200 0 0 0.4 0.4 {}
T {The tail runs all the time. Outside the window the pair's drains are dumped to ground, so the window} -420 -150 0 0 0.2 0.2 {}
T {edges are set by phase0 rising and phase3 falling alone, and no charge reaches the caps after the window.} -420 -130 0 0 0.2 0.2 {}
T {Both pair gates are fed through two equal transmission gates in series, so the resistance into the pad side's} -420 -110 0 0 0.2 0.2 {}
T {gate changes little with the pad level. Calibration ties input_a to vref ahead of the pad's pass gate and isolates} -420 -90 0 0 0.2 0.2 {}
T {the pad, so tied and driven inputs reach the pair through the same gate and equal impedances.} -420 -70 0 0 0.2 0.2 {}
T {rx_trim adds its currents at drain_a and drain_b.} -420 -50 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cal}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phase0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phase1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phase2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=phase3}
C {iopin.sym} -400 320 0 0 {name=p9 lab=drain_a}
C {iopin.sym} -400 360 0 0 {name=p10 lab=drain_b}
C {opin.sym} -400 400 0 0 {name=p11 lab=outp}
C {opin.sym} -400 440 0 0 {name=p12 lab=outm}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
T {input switches} 0 -10 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 90 0 0 {name=Ncal_inv_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 120 60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=cal_bar}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {1 fin: static select} 40 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 90 0 0 {name=Ncal_inv_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 60 0 1 {name=l5 lab=cal_bar}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 560 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 90 0 1 {name=l8 lab=vss}
T {1 fin: static select} 480 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 90 0 0 {name=Nisolate_n model=nmos_slvt nfin=8}
C {lab_pin.sym} 1000 60 0 1 {name=l9 lab=input_a}
C {lab_pin.sym} 960 90 0 0 {name=l10 lab=cal_bar}
C {lab_pin.sym} 1000 120 0 1 {name=l11 lab=pad}
C {lab_pin.sym} 1000 90 0 1 {name=l12 lab=vss}
T {8 fins: half the pass gate's drop} 920 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 90 0 0 {name=Nisolate_p model=pmos_slvt nfin=8}
C {lab_pin.sym} 1440 60 0 1 {name=l13 lab=pad}
C {lab_pin.sym} 1400 90 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 1440 120 0 1 {name=l15 lab=input_a}
C {lab_pin.sym} 1440 90 0 1 {name=l16 lab=vdd}
T {8 fins: half the pass gate's drop} 1360 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 90 0 0 {name=Ntie_n model=nmos_slvt nfin=8}
C {lab_pin.sym} 1880 60 0 1 {name=l17 lab=input_a}
C {lab_pin.sym} 1840 90 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 1880 120 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 1880 90 0 1 {name=l20 lab=vss}
T {8 fins: matched to Nisolate_n} 1800 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2300 90 0 0 {name=Ntie_p model=pmos_slvt nfin=8}
C {lab_pin.sym} 2320 60 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 2280 90 0 0 {name=l22 lab=cal_bar}
C {lab_pin.sym} 2320 120 0 1 {name=l23 lab=input_a}
C {lab_pin.sym} 2320 90 0 1 {name=l24 lab=vdd}
T {8 fins: matched to Nisolate_p} 2240 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 350 0 0 {name=Npass_n model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 320 0 1 {name=l25 lab=gate_a}
C {lab_pin.sym} 80 350 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 120 380 0 1 {name=l27 lab=input_a}
C {lab_pin.sym} 120 350 0 1 {name=l28 lab=vss}
T {4 fins: the low pad levels} 40 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 350 0 0 {name=Npass_p model=pmos_slvt nfin=4}
C {lab_pin.sym} 560 320 0 1 {name=l29 lab=input_a}
C {lab_pin.sym} 520 350 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 560 380 0 1 {name=l31 lab=gate_a}
C {lab_pin.sym} 560 350 0 1 {name=l32 lab=vdd}
T {4 fins: the high pad levels} 480 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 350 0 0 {name=Nfollow_n model=nmos_slvt nfin=8}
C {lab_pin.sym} 1000 320 0 1 {name=l33 lab=input_b}
C {lab_pin.sym} 960 350 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1000 380 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 1000 350 0 1 {name=l36 lab=vss}
T {8 fins: matched to Nisolate_n} 920 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 350 0 0 {name=Nfollow_p model=pmos_slvt nfin=8}
C {lab_pin.sym} 1440 320 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 1400 350 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1440 380 0 1 {name=l39 lab=input_b}
C {lab_pin.sym} 1440 350 0 1 {name=l40 lab=vdd}
T {8 fins: matched to Nisolate_p} 1360 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 350 0 0 {name=Nreference_n model=nmos_slvt nfin=4}
C {lab_pin.sym} 1880 320 0 1 {name=l41 lab=gate_b}
C {lab_pin.sym} 1840 350 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1880 380 0 1 {name=l43 lab=input_b}
C {lab_pin.sym} 1880 350 0 1 {name=l44 lab=vss}
T {4 fins: matched to Npass_n} 1800 400 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2300 350 0 0 {name=Nreference_p model=pmos_slvt nfin=4}
C {lab_pin.sym} 2320 320 0 1 {name=l45 lab=input_b}
C {lab_pin.sym} 2280 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2320 380 0 1 {name=l47 lab=gate_b}
C {lab_pin.sym} 2320 350 0 1 {name=l48 lab=vdd}
T {4 fins: matched to Npass_p} 2240 400 0 0 0.15 0.15 {}
T {tail and input pair} 0 510 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 610 0 0 {name=Ntail model=pmos_slvt nfin=60}
C {lab_pin.sym} 120 640 0 1 {name=l49 lab=common}
C {lab_pin.sym} 80 610 0 0 {name=l50 lab=bias}
C {lab_pin.sym} 120 580 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 610 0 1 {name=l52 lab=vdd}
T {60 fins: the whole loop current} 40 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 610 0 0 {name=Ninput_a model=pmos_rvt nfin=48}
C {lab_pin.sym} 560 640 0 1 {name=l53 lab=drain_a}
C {lab_pin.sym} 520 610 0 0 {name=l54 lab=gate_a}
C {lab_pin.sym} 560 580 0 1 {name=l55 lab=common}
C {lab_pin.sym} 560 610 0 1 {name=l56 lab=vdd}
T {48 fins rvt: drain headroom hot and fast, tail headroom at ss cold} 480 660 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 610 0 0 {name=Ninput_b model=pmos_rvt nfin=48}
C {lab_pin.sym} 1000 640 0 1 {name=l57 lab=drain_b}
C {lab_pin.sym} 960 610 0 0 {name=l58 lab=gate_b}
C {lab_pin.sym} 1000 580 0 1 {name=l59 lab=common}
C {lab_pin.sym} 1000 610 0 1 {name=l60 lab=vdd}
T {48 fins: matched to Ninput_a} 920 660 0 0 0.15 0.15 {}
T {window steering} 0 770 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 870 0 0 {name=Nopen_a model=nmos_slvt nfin=12}
C {lab_pin.sym} 120 840 0 1 {name=l61 lab=drain_a}
C {lab_pin.sym} 80 870 0 0 {name=l62 lab=phase0}
C {lab_pin.sym} 120 900 0 1 {name=l63 lab=middle_a}
C {lab_pin.sym} 120 870 0 1 {name=l64 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 40 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 870 0 0 {name=Nclose_a model=nmos_slvt nfin=12}
C {lab_pin.sym} 560 840 0 1 {name=l65 lab=middle_a}
C {lab_pin.sym} 520 870 0 0 {name=l66 lab=phase3}
C {lab_pin.sym} 560 900 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 560 870 0 1 {name=l68 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 480 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 870 0 0 {name=Ndump_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 1000 840 0 1 {name=l69 lab=drain_a}
C {lab_pin.sym} 960 870 0 0 {name=l70 lab=phase2}
C {lab_pin.sym} 1000 900 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1000 870 0 1 {name=l72 lab=vss}
T {4 fins: drain near ground when the window opens} 920 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 870 0 0 {name=Nbleed_a model=nmos_rvt nfin=1}
C {lab_pin.sym} 1440 840 0 1 {name=l73 lab=drain_a}
C {lab_pin.sym} 1400 870 0 0 {name=l74 lab=phase1}
C {lab_pin.sym} 1440 900 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1440 870 0 1 {name=l76 lab=vss}
T {1 fin rvt: too weak to matter before Nclose is off} 1360 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1860 870 0 0 {name=Nopen_b model=nmos_slvt nfin=12}
C {lab_pin.sym} 1880 840 0 1 {name=l77 lab=drain_b}
C {lab_pin.sym} 1840 870 0 0 {name=l78 lab=phase0}
C {lab_pin.sym} 1880 900 0 1 {name=l79 lab=middle_b}
C {lab_pin.sym} 1880 870 0 1 {name=l80 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 1800 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1130 0 0 {name=Nclose_b model=nmos_slvt nfin=12}
C {lab_pin.sym} 120 1100 0 1 {name=l81 lab=middle_b}
C {lab_pin.sym} 80 1130 0 0 {name=l82 lab=phase3}
C {lab_pin.sym} 120 1160 0 1 {name=l83 lab=outm}
C {lab_pin.sym} 120 1130 0 1 {name=l84 lab=vss}
T {12 fins: 20 mV drop keeps the pair saturated} 40 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1130 0 0 {name=Ndump_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 1100 0 1 {name=l85 lab=drain_b}
C {lab_pin.sym} 520 1130 0 0 {name=l86 lab=phase2}
C {lab_pin.sym} 560 1160 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 560 1130 0 1 {name=l88 lab=vss}
T {4 fins: drain near ground when the window opens} 480 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1130 0 0 {name=Nbleed_b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 1100 0 1 {name=l89 lab=drain_b}
C {lab_pin.sym} 960 1130 0 0 {name=l90 lab=phase1}
C {lab_pin.sym} 1000 1160 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1000 1130 0 1 {name=l92 lab=vss}
T {1 fin rvt: too weak to matter before Nclose is off} 920 1180 0 0 0.15 0.15 {}
T {integrating caps} 0 1290 0 0 0.3 0.3 {}
C {symbols/cap.sym} 100 1390 0 0 {name=Cint_a value=4f}
C {lab_pin.sym} 100 1360 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 100 1420 0 1 {name=l94 lab=vss}
T {4f: about half of the node, kT/C under 1 mV} 40 1440 0 0 0.15 0.15 {}
C {symbols/cap.sym} 540 1390 0 0 {name=Cint_b value=4f}
C {lab_pin.sym} 540 1360 0 1 {name=l95 lab=outm}
C {lab_pin.sym} 540 1420 0 1 {name=l96 lab=vss}
T {4f: matched to Cint_a} 480 1440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1390 0 0 {name=Nreset_a model=nmos_rvt nfin=4}
C {lab_pin.sym} 1000 1360 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 960 1390 0 0 {name=l98 lab=phase2}
C {lab_pin.sym} 1000 1420 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1000 1390 0 1 {name=l100 lab=vss}
T {4 fins: empty within 1 UI} 920 1440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 1390 0 0 {name=Nreset_b model=nmos_rvt nfin=4}
C {lab_pin.sym} 1440 1360 0 1 {name=l101 lab=outm}
C {lab_pin.sym} 1400 1390 0 0 {name=l102 lab=phase2}
C {lab_pin.sym} 1440 1420 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1440 1390 0 1 {name=l104 lab=vss}
T {4 fins: matched to Nreset_a} 1360 1440 0 0 0.15 0.15 {}
T {wire loads} 0 1550 0 0 0.3 0.3 {}
T {one cwire*slicer_wire on every local net} 0 1580 0 0 0.15 0.15 {}
C {symbols/slicer_wire.sym} 100 1620 0 0 {name=CW1}
C {lab_pin.sym} 100 1620 0 0 {name=l105 lab=cal_bar}
C {symbols/slicer_wire.sym} 300 1620 0 0 {name=CW2}
C {lab_pin.sym} 300 1620 0 0 {name=l106 lab=gate_a}
C {symbols/slicer_wire.sym} 500 1620 0 0 {name=CW3}
C {lab_pin.sym} 500 1620 0 0 {name=l107 lab=gate_b}
C {symbols/slicer_wire.sym} 700 1620 0 0 {name=CW4}
C {lab_pin.sym} 700 1620 0 0 {name=l108 lab=common}
C {symbols/slicer_wire.sym} 900 1620 0 0 {name=CW5}
C {lab_pin.sym} 900 1620 0 0 {name=l109 lab=middle_a}
C {symbols/slicer_wire.sym} 1100 1620 0 0 {name=CW6}
C {lab_pin.sym} 1100 1620 0 0 {name=l110 lab=middle_b}
C {symbols/slicer_wire.sym} 1300 1620 0 0 {name=CW7}
C {lab_pin.sym} 1300 1620 0 0 {name=l111 lab=input_a}
C {symbols/slicer_wire.sym} 1500 1620 0 0 {name=CW8}
C {lab_pin.sym} 1500 1620 0 0 {name=l112 lab=input_b}
