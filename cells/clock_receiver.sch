v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=pad}
C {opin.sym} -400 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p4 lab=vss}
T {AC coupling and self-bias} 0 -260 0 0 0.3 0.3 {}
C {symbols/cap.sym} 0 -100 0 0 {name=C1 value=40f}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=pad}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=coupled}
T {40 fF: ten times the first stage's input, so little swing is lost, and settles in about 20 UI} 70 -110 0 0 0.15 0.15 {}
C {symbols/res.sym} 0 100 0 0 {name=R1 value=10k}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=stage1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=coupled}
T {10 kohm: biases the first stage at its trip point, far above its output resistance} 70 90 0 0 0.15 0.15 {}
T {Self-biased gain stages} 660 -260 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 700 -100 0 0 {name=N1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 680 -100 0 0 {name=l5 lab=coupled}
C {lab_pin.sym} 720 -70 0 1 {name=l6 lab=stage1}
C {lab_pin.sym} 720 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l8 lab=vdd}
T {4 fins lvt: 4 to 3 with the N device sets equal edges, so the duty holds at every swing} 770 -110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 700 100 0 0 {name=N2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 680 100 0 0 {name=l9 lab=coupled}
C {lab_pin.sym} 720 70 0 1 {name=l10 lab=stage1}
C {lab_pin.sym} 720 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l12 lab=vss}
T {3 fins lvt: gain at 8 GHz from a 0.1 V swing} 770 90 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1400 -100 0 0 {name=N3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1380 -100 0 0 {name=l13 lab=stage1}
C {lab_pin.sym} 1420 -70 0 1 {name=l14 lab=stage2}
C {lab_pin.sym} 1420 -130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l16 lab=vdd}
T {8 fins lvt: same ratio as the first stage, so it sits at its own trip point; twice the first stage to drive the third at a fan-out near 4} 1470 -110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1400 100 0 0 {name=N4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1380 100 0 0 {name=l17 lab=stage1}
C {lab_pin.sym} 1420 70 0 1 {name=l18 lab=stage2}
C {lab_pin.sym} 1420 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l20 lab=vss}
T {6 fins lvt: same ratio as the first stage} 1470 90 0 0 0.15 0.15 {}
T {Spine driver} 2060 -260 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 2100 -100 0 0 {name=N5 model=pmos_lvt nfin=24}
C {lab_pin.sym} 2080 -100 0 0 {name=l21 lab=stage2}
C {lab_pin.sym} 2120 -70 0 1 {name=l22 lab=stage3}
C {lab_pin.sym} 2120 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 -100 0 1 {name=l24 lab=vdd}
T {24 fins lvt: squares the edges and drives the output stage at a fan-out near 4.5, same ratio} 2170 -110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2100 100 0 0 {name=N6 model=nmos_lvt nfin=18}
C {lab_pin.sym} 2080 100 0 0 {name=l25 lab=stage2}
C {lab_pin.sym} 2120 70 0 1 {name=l26 lab=stage3}
C {lab_pin.sym} 2120 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l28 lab=vss}
T {18 fins lvt: squares the edges, same ratio} 2170 90 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2800 -100 0 0 {name=N7 model=pmos_lvt nfin=108}
C {lab_pin.sym} 2780 -100 0 0 {name=l29 lab=stage3}
C {lab_pin.sym} 2820 -70 0 1 {name=l30 lab=out}
C {lab_pin.sym} 2820 -130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 -100 0 1 {name=l32 lab=vdd}
T {108 fins lvt: drives the clock spine, about 60 fF of wire and sixteen delay-line inputs. 108 to 80 puts the far bit's duty error at +0.5 ps at tt and ff and -0.4 ps at ss} 2870 -110 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2800 100 0 0 {name=N8 model=nmos_lvt nfin=80}
C {lab_pin.sym} 2780 100 0 0 {name=l33 lab=stage3}
C {lab_pin.sym} 2820 70 0 1 {name=l34 lab=out}
C {lab_pin.sym} 2820 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l36 lab=vss}
T {80 fins lvt: 18 ps edges at the spine's centre at tt, 30 ps at ss} 2870 90 0 0 0.15 0.15 {}
T {Wire loads} 0 260 0 0 0.3 0.3 {}
C {symbols/wire.sym} 100 340 0 0 {name=CW1}
C {lab_pin.sym} 100 340 0 0 {name=l37 lab=coupled}
C {symbols/wire.sym} 300 340 0 0 {name=CW2}
C {lab_pin.sym} 300 340 0 0 {name=l38 lab=stage1}
C {symbols/wire.sym} 500 340 0 0 {name=CW3}
C {lab_pin.sym} 500 340 0 0 {name=l39 lab=stage2}
C {symbols/wire.sym} 700 340 0 0 {name=CW4}
C {lab_pin.sym} 700 340 0 0 {name=l40 lab=stage3}
C {symbols/wire.sym} 900 340 0 0 {name=CW5}
C {lab_pin.sym} 900 340 0 0 {name=l41 lab=out}
