v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=d}
C {ipin.sym} -900 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -900 80 0 0 {name=p3 lab=ckb}
C {opin.sym} -900 120 0 0 {name=p4 lab=q}
C {opin.sym} -900 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -900 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 240 0 0 {name=p7 lab=vss}
T {master, open while ck is low} 0 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=master}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 fin: minimum, light load on the clock} 95 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 100 0 0 {name=N2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=master}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=d}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=master_b}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=master}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {2 fins: balances the 1-fin NMOS} 615 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 80 0 0 {name=N4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 50 0 1 {name=l13 lab=master_b}
C {lab_pin.sym} 500 80 0 0 {name=l14 lab=master}
C {lab_pin.sym} 540 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 80 0 1 {name=l16 lab=vss}
T {1 fin: minimum} 615 74 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 -60 0 0 {name=N5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 -60 0 0 {name=l17 lab=master_b}
C {lab_pin.sym} 1060 -90 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 -60 0 1 {name=l19 lab=vdd}
T {1 fin: weak keeper, the gate overrides it} 1135 -66 0 0 0.15 0.15 {}
N 1060 -30 1060 -10 {}
C {symbols/wire.sym} 1060 -10 0 0 {name=CW1}
C {symbols/pfet.sym} 1040 20 0 0 {name=N6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 50 0 1 {name=l20 lab=master}
C {lab_pin.sym} 1020 20 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 1060 20 0 1 {name=l22 lab=vdd}
T {1 fin: weak keeper} 1135 14 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 160 0 0 {name=N7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 130 0 1 {name=l23 lab=master}
C {lab_pin.sym} 1020 160 0 0 {name=l24 lab=ck}
C {lab_pin.sym} 1060 160 0 1 {name=l25 lab=vss}
T {1 fin: weak keeper} 1135 154 0 0 0.15 0.15 {}
N 1060 190 1060 210 {}
C {symbols/wire.sym} 1060 210 0 0 {name=CW2}
C {symbols/nfet.sym} 1040 240 0 0 {name=N8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 240 0 0 {name=l26 lab=master_b}
C {lab_pin.sym} 1060 270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l28 lab=vss}
T {1 fin: weak keeper, the gate overrides it} 1135 234 0 0 0.15 0.15 {}
T {slave, open while ck is high} 0 480 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 600 0 0 {name=N9 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=master_b}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 20 630 0 1 {name=l31 lab=slave}
C {lab_pin.sym} 20 600 0 1 {name=l32 lab=vss}
T {1 fin: minimum, light load on the clock} 95 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 700 0 0 {name=N10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 730 0 1 {name=l33 lab=slave}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 20 670 0 1 {name=l35 lab=master_b}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 600 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 630 0 1 {name=l37 lab=slave_b}
C {lab_pin.sym} 500 600 0 0 {name=l38 lab=slave}
C {lab_pin.sym} 540 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l40 lab=vdd}
T {2 fins: balances the 1-fin NMOS} 615 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 680 0 0 {name=N12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 650 0 1 {name=l41 lab=slave_b}
C {lab_pin.sym} 500 680 0 0 {name=l42 lab=slave}
C {lab_pin.sym} 540 710 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 680 0 1 {name=l44 lab=vss}
T {1 fin: minimum} 615 674 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1040 540 0 0 {name=N13 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 540 0 0 {name=l45 lab=slave_b}
C {lab_pin.sym} 1060 510 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1060 540 0 1 {name=l47 lab=vdd}
T {1 fin: weak keeper, the gate overrides it} 1135 534 0 0 0.15 0.15 {}
N 1060 570 1060 590 {}
C {symbols/wire.sym} 1060 590 0 0 {name=CW3}
C {symbols/pfet.sym} 1040 620 0 0 {name=N14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 650 0 1 {name=l48 lab=slave}
C {lab_pin.sym} 1020 620 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1060 620 0 1 {name=l50 lab=vdd}
T {1 fin: weak keeper} 1135 614 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1040 760 0 0 {name=N15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 730 0 1 {name=l51 lab=slave}
C {lab_pin.sym} 1020 760 0 0 {name=l52 lab=ckb}
C {lab_pin.sym} 1060 760 0 1 {name=l53 lab=vss}
T {1 fin: weak keeper} 1135 754 0 0 0.15 0.15 {}
N 1060 790 1060 810 {}
C {symbols/wire.sym} 1060 810 0 0 {name=CW4}
C {symbols/nfet.sym} 1040 840 0 0 {name=N16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 840 0 0 {name=l54 lab=slave_b}
C {lab_pin.sym} 1060 870 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l56 lab=vss}
T {1 fin: weak keeper, the gate overrides it} 1135 834 0 0 0.15 0.15 {}
T {outputs} 1560 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1560 0 0 0 {name=N17 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 30 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1540 0 0 0 {name=l58 lab=slave}
C {lab_pin.sym} 1580 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l60 lab=vdd}
T {2 fins: drives one mux4 input inverter} 1655 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1560 80 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1580 50 0 1 {name=l61 lab=q}
C {lab_pin.sym} 1540 80 0 0 {name=l62 lab=slave}
C {lab_pin.sym} 1580 110 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1580 80 0 1 {name=l64 lab=vss}
T {1 fin: minimum} 1655 74 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1560 600 0 0 {name=N19 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 630 0 1 {name=l65 lab=qb}
C {lab_pin.sym} 1540 600 0 0 {name=l66 lab=slave_b}
C {lab_pin.sym} 1580 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l68 lab=vdd}
T {2 fins: drives one mux4 input inverter} 1655 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1560 680 0 0 {name=N20 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1580 650 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 1540 680 0 0 {name=l70 lab=slave_b}
C {lab_pin.sym} 1580 710 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 680 0 1 {name=l72 lab=vss}
T {1 fin: minimum} 1655 674 0 0 0.15 0.15 {}
C {symbols/wire.sym} 20 30 0 0 {name=CW5}
C {symbols/wire.sym} 540 30 0 0 {name=CW6}
C {symbols/wire.sym} 20 630 0 0 {name=CW7}
C {symbols/wire.sym} 540 630 0 0 {name=CW8}
C {symbols/wire.sym} 1580 30 0 0 {name=CW9}
C {symbols/wire.sym} 1580 630 0 0 {name=CW10}
