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
C {iopin.sym} -900 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 200 0 0 {name=p6 lab=vss}
T {Retimer flop, rising edge of ck} -900 -300 0 0 0.4 0.4 {}
T {Both latches are dynamic, because the retimer's clocks run whenever its data are used.
The longest hold is half a period of c2 (250 ps). When a reset stops the clocks, q may drift,
and the word clock that would sample it is stopped too.} -900 300 0 0 0.2 0.2 {}
T {master, open while ck is low} 0 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=master}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 fin: minimum, light load on the clock} 95 -6 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 100 0 0 {name=N2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=d}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=master}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 0 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=master}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=master_b}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {1 fin: minimum, drives one pass gate} 615 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 100 0 0 {name=N4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 540 70 0 1 {name=l13 lab=master_b}
C {lab_pin.sym} 500 100 0 0 {name=l14 lab=master}
C {lab_pin.sym} 540 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l16 lab=vss}
T {1 fin: minimum} 615 94 0 0 0.15 0.15 {}
T {slave, open while ck is high} 0 380 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 500 0 0 {name=N5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=master_b}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=slave}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vss}
T {1 fin: minimum, light load on the clock} 95 494 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=master_b}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=slave}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
T {1 fin: minimum, light load on the clock} 95 594 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 520 500 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 540 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 500 500 0 0 {name=l26 lab=slave}
C {lab_pin.sym} 540 530 0 1 {name=l27 lab=q}
C {lab_pin.sym} 540 500 0 1 {name=l28 lab=vdd}
T {1 fin: drives the next rank's pass gate or an RTL pin} 615 494 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 520 600 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 540 570 0 1 {name=l29 lab=q}
C {lab_pin.sym} 500 600 0 0 {name=l30 lab=slave}
C {lab_pin.sym} 540 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l32 lab=vss}
T {1 fin: minimum} 615 594 0 0 0.15 0.15 {}
T {wire loads} 1040 -120 0 0 0.2 0.2 {}
C {symbols/wire.sym} 1060 -60 0 0 {name=CW1}
C {lab_pin.sym} 1060 -60 0 1 {name=l33 lab=master}
C {symbols/wire.sym} 1060 0 0 0 {name=CW2}
C {lab_pin.sym} 1060 0 0 1 {name=l34 lab=master_b}
C {symbols/wire.sym} 1060 60 0 0 {name=CW3}
C {lab_pin.sym} 1060 60 0 1 {name=l35 lab=slave}
C {symbols/wire.sym} 1060 120 0 0 {name=CW4}
C {lab_pin.sym} 1060 120 0 1 {name=l36 lab=q}
