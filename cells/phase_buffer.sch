v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=p0}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=p1}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=p2}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=p3}
C {opin.sym} -600 -140 0 0 {name=p5 lab=ph0}
C {opin.sym} -600 -100 0 0 {name=p6 lab=ph1}
C {opin.sym} -600 -60 0 0 {name=p7 lab=ph2}
C {opin.sym} -600 -20 0 0 {name=p8 lab=ph3}
C {iopin.sym} -600 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 60 0 0 {name=p10 lab=vss}
T {Phase 0} 0 -370 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 -300 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=p0}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=buffer0}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {4 fins lvt: a quarter of the output stage's input, light load on the divider} 70 -310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 -200 0 0 {name=N2 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=p0}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=buffer0}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {3 fins lvt: with the 4-fin P device, equal rise and fall} 70 -210 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 -300 0 0 {name=N3 model=pmos_lvt nfin=12}
C {lab_pin.sym} 880 -300 0 0 {name=l9 lab=buffer0}
C {lab_pin.sym} 920 -270 0 1 {name=l10 lab=ph0}
C {lab_pin.sym} 920 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l12 lab=vdd}
T {12 fins lvt: 12 ps edge into 8 fF at tt, 18 ps at ss} 970 -310 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 -200 0 0 {name=N4 model=nmos_lvt nfin=9}
C {lab_pin.sym} 880 -200 0 0 {name=l13 lab=buffer0}
C {lab_pin.sym} 920 -230 0 1 {name=l14 lab=ph0}
C {lab_pin.sym} 920 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l16 lab=vss}
T {9 fins lvt: matches the P device's edge} 970 -210 0 0 0.15 0.15 {}
T {Phase 1} 0 -70 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N5 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=p1}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=buffer1}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
T {4 fins lvt: a quarter of the output stage's input, light load on the divider} 70 -10 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 100 0 0 {name=N6 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=p1}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=buffer1}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=vss}
T {3 fins lvt: with the 4-fin P device, equal rise and fall} 70 90 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 0 0 0 {name=N7 model=pmos_lvt nfin=12}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=buffer1}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=ph1}
C {lab_pin.sym} 920 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {12 fins lvt: 12 ps edge into 8 fF at tt, 18 ps at ss} 970 -10 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 100 0 0 {name=N8 model=nmos_lvt nfin=9}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=buffer1}
C {lab_pin.sym} 920 70 0 1 {name=l30 lab=ph1}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}
T {9 fins lvt: matches the P device's edge} 970 90 0 0 0.15 0.15 {}
T {Phase 2} 0 230 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 300 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=p2}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=buffer2}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {4 fins lvt: a quarter of the output stage's input, light load on the divider} 70 290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 400 0 0 {name=N10 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 20 370 0 1 {name=l38 lab=buffer2}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vss}
T {3 fins lvt: with the 4-fin P device, equal rise and fall} 70 390 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 300 0 0 {name=N11 model=pmos_lvt nfin=12}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=buffer2}
C {lab_pin.sym} 920 330 0 1 {name=l42 lab=ph2}
C {lab_pin.sym} 920 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=vdd}
T {12 fins lvt: 12 ps edge into 8 fF at tt, 18 ps at ss} 970 290 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 400 0 0 {name=N12 model=nmos_lvt nfin=9}
C {lab_pin.sym} 880 400 0 0 {name=l45 lab=buffer2}
C {lab_pin.sym} 920 370 0 1 {name=l46 lab=ph2}
C {lab_pin.sym} 920 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l48 lab=vss}
T {9 fins lvt: matches the P device's edge} 970 390 0 0 0.15 0.15 {}
T {Phase 3} 0 530 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N13 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=p3}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=buffer3}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {4 fins lvt: a quarter of the output stage's input, light load on the divider} 70 590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 700 0 0 {name=N14 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 700 0 0 {name=l53 lab=p3}
C {lab_pin.sym} 20 670 0 1 {name=l54 lab=buffer3}
C {lab_pin.sym} 20 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l56 lab=vss}
T {3 fins lvt: with the 4-fin P device, equal rise and fall} 70 690 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 600 0 0 {name=N15 model=pmos_lvt nfin=12}
C {lab_pin.sym} 880 600 0 0 {name=l57 lab=buffer3}
C {lab_pin.sym} 920 630 0 1 {name=l58 lab=ph3}
C {lab_pin.sym} 920 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l60 lab=vdd}
T {12 fins lvt: 12 ps edge into 8 fF at tt, 18 ps at ss} 970 590 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 700 0 0 {name=N16 model=nmos_lvt nfin=9}
C {lab_pin.sym} 880 700 0 0 {name=l61 lab=buffer3}
C {lab_pin.sym} 920 670 0 1 {name=l62 lab=ph3}
C {lab_pin.sym} 920 730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l64 lab=vss}
T {9 fins lvt: matches the P device's edge} 970 690 0 0 0.15 0.15 {}
T {Wire loads} 0 900 0 0 0.3 0.3 {}
C {symbols/wire.sym} 100 980 0 0 {name=CW1}
C {lab_pin.sym} 100 980 0 0 {name=l65 lab=buffer0}
C {symbols/wire.sym} 900 980 0 0 {name=CW2}
C {lab_pin.sym} 900 980 0 0 {name=l66 lab=ph0}
C {symbols/wire.sym} 300 980 0 0 {name=CW3}
C {lab_pin.sym} 300 980 0 0 {name=l67 lab=buffer1}
C {symbols/wire.sym} 1100 980 0 0 {name=CW4}
C {lab_pin.sym} 1100 980 0 0 {name=l68 lab=ph1}
C {symbols/wire.sym} 500 980 0 0 {name=CW5}
C {lab_pin.sym} 500 980 0 0 {name=l69 lab=buffer2}
C {symbols/wire.sym} 1300 980 0 0 {name=CW6}
C {lab_pin.sym} 1300 980 0 0 {name=l70 lab=ph2}
C {symbols/wire.sym} 700 980 0 0 {name=CW7}
C {lab_pin.sym} 700 980 0 0 {name=l71 lab=buffer3}
C {symbols/wire.sym} 1500 980 0 0 {name=CW8}
C {lab_pin.sym} 1500 980 0 0 {name=l72 lab=ph3}
