v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vss}
T {First stage of the delay line's idle input cell} 0 -480 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 -350 0 0 {name=N1 model=pmos_slvt nfin=7}
C {lab_pin.sym} -20 -350 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -320 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vdd}
T {7 fins slvt: as the delay cell's first stage, which the spine drives for every other bit} 70 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 -250 0 0 {name=N2 model=nmos_slvt nfin=5}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {5 fins slvt: as the delay cell's first stage} 70 -260 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1000 -350 0 0 {name=N3 model=pmos_slvt nfin=7}
C {lab_pin.sym} 980 -350 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 1020 -320 0 1 {name=l10 lab=out}
C {lab_pin.sym} 1020 -380 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 -350 0 1 {name=l12 lab=vdd}
T {7 fins slvt: the second stage, the main load of mid} 1070 -360 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1000 -250 0 0 {name=N4 model=nmos_slvt nfin=5}
C {lab_pin.sym} 980 -250 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 1020 -280 0 1 {name=l14 lab=out}
C {lab_pin.sym} 1020 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l16 lab=vss}
T {5 fins slvt: the second stage} 1070 -260 0 0 0.15 0.15 {}
T {Load switches on mid, always off in the idle input cell} 0 -80 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 50 0 0 {name=N5 model=nmos_slvt nfin=1}
C {lab_pin.sym} -20 50 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l18 lab=mid}
C {lab_pin.sym} 20 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=vss}
T {1 fin slvt: the delay cell's single_a switch, off} 70 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 0 150 0 0 {name=N6 model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l22 lab=mid}
C {lab_pin.sym} 20 120 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=vdd}
T {1 fin slvt: the delay cell's single_a switch, off} 70 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 900 50 0 0 {name=N7 model=nmos_slvt nfin=1}
C {lab_pin.sym} 880 50 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 920 20 0 1 {name=l26 lab=mid}
C {lab_pin.sym} 920 80 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 50 0 1 {name=l28 lab=vss}
T {1 fin slvt: the delay cell's single_b switch, off} 970 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 900 150 0 0 {name=N8 model=pmos_slvt nfin=1}
C {lab_pin.sym} 880 150 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 920 180 0 1 {name=l30 lab=mid}
C {lab_pin.sym} 920 120 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 150 0 1 {name=l32 lab=vdd}
T {1 fin slvt: the delay cell's single_b switch, off} 970 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1800 50 0 0 {name=N9 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1780 50 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1820 20 0 1 {name=l34 lab=mid}
C {lab_pin.sym} 1820 80 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 50 0 1 {name=l36 lab=vss}
T {3 fins slvt: the delay cell's double switch, off} 1870 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1800 150 0 0 {name=N10 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1780 150 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1820 180 0 1 {name=l38 lab=mid}
C {lab_pin.sym} 1820 120 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 150 0 1 {name=l40 lab=vdd}
T {3 fins slvt: the delay cell's double switch, off} 1870 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 2700 50 0 0 {name=N11 model=nmos_slvt nfin=9}
C {lab_pin.sym} 2680 50 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2720 20 0 1 {name=l42 lab=mid}
C {lab_pin.sym} 2720 80 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2720 50 0 1 {name=l44 lab=vss}
T {9 fins slvt: the delay cell's quad switch, off} 2770 40 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 2700 150 0 0 {name=N12 model=pmos_slvt nfin=9}
C {lab_pin.sym} 2680 150 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2720 180 0 1 {name=l46 lab=mid}
C {lab_pin.sym} 2720 120 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2720 150 0 1 {name=l48 lab=vdd}
T {9 fins slvt: the delay cell's quad switch, off} 2770 140 0 0 0.15 0.15 {}
T {Wire loads} 0 260 0 0 0.3 0.3 {}
C {symbols/wire.sym} 100 340 0 0 {name=CW1}
C {lab_pin.sym} 100 340 0 0 {name=l49 lab=mid}
C {symbols/wire.sym} 300 340 0 0 {name=CW2}
C {lab_pin.sym} 300 340 0 0 {name=l50 lab=out}
