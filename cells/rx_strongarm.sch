v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM and set-reset latch of one slicer} -420 -200 0 0 0.4 0.4 {}
T {clock_bar is phase k+3, so the StrongARM fires as phase k+1 rises and window k closes.} -420 -150 0 0 0.2 0.2 {}
T {q changes 0.3 to 0.75 UI after that edge at every corner and holds for 4 UI.} -420 -130 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clock_bar}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {StrongARM} 0 -10 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 90 0 0 {name=Ntail model=pmos_slvt nfin=16}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=clock_bar}
C {lab_pin.sym} 120 60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {16 fins: 5 mV in 0.45 UI at ss} 40 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 540 90 0 0 {name=Ninput_a model=pmos_lvt nfin=12}
C {lab_pin.sym} 560 120 0 1 {name=l5 lab=drain_a}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 560 60 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 560 90 0 1 {name=l8 lab=vdd}
T {12 fins: about 0.6 fF on each integrator output} 480 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 90 0 0 {name=Ninput_b model=pmos_lvt nfin=12}
C {lab_pin.sym} 1000 120 0 1 {name=l9 lab=drain_b}
C {lab_pin.sym} 960 90 0 0 {name=l10 lab=inm}
C {lab_pin.sym} 1000 60 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1000 90 0 1 {name=l12 lab=vdd}
T {12 fins: matched to Ninput_a} 920 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 90 0 0 {name=Nlatch_p_a model=pmos_slvt nfin=6}
C {lab_pin.sym} 1440 120 0 1 {name=l13 lab=out_a}
C {lab_pin.sym} 1400 90 0 0 {name=l14 lab=out_b}
C {lab_pin.sym} 1440 60 0 1 {name=l15 lab=drain_a}
C {lab_pin.sym} 1440 90 0 1 {name=l16 lab=vdd}
T {6 fins: regeneration} 1360 140 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 90 0 0 {name=Nlatch_p_b model=pmos_slvt nfin=6}
C {lab_pin.sym} 1880 120 0 1 {name=l17 lab=out_b}
C {lab_pin.sym} 1840 90 0 0 {name=l18 lab=out_a}
C {lab_pin.sym} 1880 60 0 1 {name=l19 lab=drain_b}
C {lab_pin.sym} 1880 90 0 1 {name=l20 lab=vdd}
T {6 fins: matched to Nlatch_p_a} 1800 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 350 0 0 {name=Nlatch_n_a model=nmos_slvt nfin=4}
C {lab_pin.sym} 120 320 0 1 {name=l21 lab=out_a}
C {lab_pin.sym} 80 350 0 0 {name=l22 lab=out_b}
C {lab_pin.sym} 120 380 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 350 0 1 {name=l24 lab=vss}
T {4 fins: regeneration} 40 400 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 350 0 0 {name=Nlatch_n_b model=nmos_slvt nfin=4}
C {lab_pin.sym} 560 320 0 1 {name=l25 lab=out_b}
C {lab_pin.sym} 520 350 0 0 {name=l26 lab=out_a}
C {lab_pin.sym} 560 380 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 560 350 0 1 {name=l28 lab=vss}
T {4 fins: matched to Nlatch_n_a} 480 400 0 0 0.15 0.15 {}
T {clear} 0 510 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 100 610 0 0 {name=Nclear_drain_a model=nmos_rvt nfin=1}
C {lab_pin.sym} 120 580 0 1 {name=l29 lab=drain_a}
C {lab_pin.sym} 80 610 0 0 {name=l30 lab=clock_bar}
C {lab_pin.sym} 120 640 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 610 0 1 {name=l32 lab=vss}
T {1 fin: clears within 2 UI} 40 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 610 0 0 {name=Nclear_drain_b model=nmos_rvt nfin=1}
C {lab_pin.sym} 560 580 0 1 {name=l33 lab=drain_b}
C {lab_pin.sym} 520 610 0 0 {name=l34 lab=clock_bar}
C {lab_pin.sym} 560 640 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 560 610 0 1 {name=l36 lab=vss}
T {1 fin: matched to Nclear_drain_a} 480 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 610 0 0 {name=Nclear_out_a model=nmos_rvt nfin=1}
C {lab_pin.sym} 1000 580 0 1 {name=l37 lab=out_a}
C {lab_pin.sym} 960 610 0 0 {name=l38 lab=clock_bar}
C {lab_pin.sym} 1000 640 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 610 0 1 {name=l40 lab=vss}
T {1 fin: clears within 2 UI} 920 660 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 610 0 0 {name=Nclear_out_b model=nmos_rvt nfin=1}
C {lab_pin.sym} 1440 580 0 1 {name=l41 lab=out_b}
C {lab_pin.sym} 1400 610 0 0 {name=l42 lab=clock_bar}
C {lab_pin.sym} 1440 640 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1440 610 0 1 {name=l44 lab=vss}
T {1 fin: matched to Nclear_out_a} 1360 660 0 0 0.15 0.15 {}
T {set-reset latch} 0 770 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 100 870 0 0 {name=Nset_inv_p model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 900 0 1 {name=l45 lab=set_bar}
C {lab_pin.sym} 80 870 0 0 {name=l46 lab=out_a}
C {lab_pin.sym} 120 840 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 120 870 0 1 {name=l48 lab=vdd}
T {2 fins: equal loads keep the StrongARM balanced} 40 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 870 0 0 {name=Nset_inv_n model=nmos_slvt nfin=2}
C {lab_pin.sym} 560 840 0 1 {name=l49 lab=set_bar}
C {lab_pin.sym} 520 870 0 0 {name=l50 lab=out_a}
C {lab_pin.sym} 560 900 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 560 870 0 1 {name=l52 lab=vss}
T {2 fins: equal loads keep the StrongARM balanced} 480 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 980 870 0 0 {name=Nreset_inv_p model=pmos_slvt nfin=2}
C {lab_pin.sym} 1000 900 0 1 {name=l53 lab=reset_bar}
C {lab_pin.sym} 960 870 0 0 {name=l54 lab=out_b}
C {lab_pin.sym} 1000 840 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1000 870 0 1 {name=l56 lab=vdd}
T {2 fins: equal loads keep the StrongARM balanced} 920 920 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1420 870 0 0 {name=Nreset_inv_n model=nmos_slvt nfin=2}
C {lab_pin.sym} 1440 840 0 1 {name=l57 lab=reset_bar}
C {lab_pin.sym} 1400 870 0 0 {name=l58 lab=out_b}
C {lab_pin.sym} 1440 900 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1440 870 0 1 {name=l60 lab=vss}
T {2 fins: equal loads keep the StrongARM balanced} 1360 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 870 0 0 {name=Nhold_p1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 1880 900 0 1 {name=l61 lab=q}
C {lab_pin.sym} 1840 870 0 0 {name=l62 lab=set_bar}
C {lab_pin.sym} 1880 840 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1880 870 0 1 {name=l64 lab=vdd}
T {2 fins rvt: slows the rising q to the falling one} 1800 920 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 100 1130 0 0 {name=Nhold_p2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 120 1160 0 1 {name=l65 lab=q}
C {lab_pin.sym} 80 1130 0 0 {name=l66 lab=hold_bar}
C {lab_pin.sym} 120 1100 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 1130 0 1 {name=l68 lab=vdd}
T {2 fins: keeper side} 40 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1130 0 0 {name=Nhold_n1 model=nmos_slvt nfin=5}
C {lab_pin.sym} 560 1100 0 1 {name=l69 lab=q}
C {lab_pin.sym} 520 1130 0 0 {name=l70 lab=set_bar}
C {lab_pin.sym} 560 1160 0 1 {name=l71 lab=hold_stack}
C {lab_pin.sym} 560 1130 0 1 {name=l72 lab=vss}
T {5 fins: stacked, drives the retimer} 480 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 980 1130 0 0 {name=Nhold_n2 model=nmos_slvt nfin=5}
C {lab_pin.sym} 1000 1100 0 1 {name=l73 lab=hold_stack}
C {lab_pin.sym} 960 1130 0 0 {name=l74 lab=hold_bar}
C {lab_pin.sym} 1000 1160 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1000 1130 0 1 {name=l76 lab=vss}
T {5 fins: stacked, drives the retimer} 920 1180 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1420 1130 0 0 {name=Nhold_bar_p1 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1440 1160 0 1 {name=l77 lab=hold_bar}
C {lab_pin.sym} 1400 1130 0 0 {name=l78 lab=reset_bar}
C {lab_pin.sym} 1440 1100 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1440 1130 0 1 {name=l80 lab=vdd}
T {2 fins: falling q in three stages} 1360 1180 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1860 1130 0 0 {name=Nhold_bar_p2 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1880 1160 0 1 {name=l81 lab=hold_bar}
C {lab_pin.sym} 1840 1130 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1880 1100 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1880 1130 0 1 {name=l84 lab=vdd}
T {2 fins: keeper side} 1800 1180 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 100 1390 0 0 {name=Nhold_bar_n1 model=nmos_slvt nfin=5}
C {lab_pin.sym} 120 1360 0 1 {name=l85 lab=hold_bar}
C {lab_pin.sym} 80 1390 0 0 {name=l86 lab=reset_bar}
C {lab_pin.sym} 120 1420 0 1 {name=l87 lab=hold_bar_stack}
C {lab_pin.sym} 120 1390 0 1 {name=l88 lab=vss}
T {5 fins: stacked} 40 1440 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 1390 0 0 {name=Nhold_bar_n2 model=nmos_slvt nfin=5}
C {lab_pin.sym} 560 1360 0 1 {name=l89 lab=hold_bar_stack}
C {lab_pin.sym} 520 1390 0 0 {name=l90 lab=q}
C {lab_pin.sym} 560 1420 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 560 1390 0 1 {name=l92 lab=vss}
T {5 fins: stacked} 480 1440 0 0 0.15 0.15 {}
T {wire loads} 0 1550 0 0 0.3 0.3 {}
T {one cwire*slicer_wire on every local net} 0 1580 0 0 0.15 0.15 {}
C {symbols/slicer_wire.sym} 100 1620 0 0 {name=CW1}
C {lab_pin.sym} 100 1620 0 0 {name=l93 lab=tail}
C {symbols/slicer_wire.sym} 300 1620 0 0 {name=CW2}
C {lab_pin.sym} 300 1620 0 0 {name=l94 lab=drain_a}
C {symbols/slicer_wire.sym} 500 1620 0 0 {name=CW3}
C {lab_pin.sym} 500 1620 0 0 {name=l95 lab=drain_b}
C {symbols/slicer_wire.sym} 700 1620 0 0 {name=CW4}
C {lab_pin.sym} 700 1620 0 0 {name=l96 lab=out_a}
C {symbols/slicer_wire.sym} 900 1620 0 0 {name=CW5}
C {lab_pin.sym} 900 1620 0 0 {name=l97 lab=out_b}
C {symbols/slicer_wire.sym} 1100 1620 0 0 {name=CW6}
C {lab_pin.sym} 1100 1620 0 0 {name=l98 lab=set_bar}
C {symbols/slicer_wire.sym} 1300 1620 0 0 {name=CW7}
C {lab_pin.sym} 1300 1620 0 0 {name=l99 lab=reset_bar}
C {symbols/slicer_wire.sym} 1500 1620 0 0 {name=CW8}
C {lab_pin.sym} 1500 1620 0 0 {name=l100 lab=hold_bar}
C {symbols/slicer_wire.sym} 100 1700 0 0 {name=CW9}
C {lab_pin.sym} 100 1700 0 0 {name=l101 lab=hold_stack}
C {symbols/slicer_wire.sym} 300 1700 0 0 {name=CW10}
C {lab_pin.sym} 300 1700 0 0 {name=l102 lab=hold_bar_stack}
C {symbols/slicer_wire.sym} 500 1700 0 0 {name=CW11}
C {lab_pin.sym} 500 1700 0 0 {name=l103 lab=q}
