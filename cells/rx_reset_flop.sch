v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p1 lab=d}
C {ipin.sym} -900 40 0 0 {name=p2 lab=ck}
C {ipin.sym} -900 80 0 0 {name=p3 lab=ckb}
C {ipin.sym} -900 120 0 0 {name=p4 lab=rst}
C {ipin.sym} -900 160 0 0 {name=p5 lab=rst_b}
C {opin.sym} -900 200 0 0 {name=p6 lab=q}
C {iopin.sym} -900 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 280 0 0 {name=p8 lab=vss}
T {Static flop with reset, rising edge of ck} -900 -300 0 0 0.4 0.4 {}
T {Reset forces q low and the master's output high, so that the slave, when open, agrees
with q and q can only change on a rising edge of ck after the release.} -900 400 0 0 0.2 0.2 {}
T {master, open while ck is low} 0 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=master}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: minimum pass gate} 95 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 100 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=master}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=d}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {1 fin: minimum pass gate} 95 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 0 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=master}
C {lab_pin.sym} 400 30 0 1 {name=l11 lab=master_b}
C {lab_pin.sym} 400 0 0 1 {name=l12 lab=vdd}
T {1 fin: minimum, drives one pass gate} 475 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 100 0 0 {name=N4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 400 70 0 1 {name=l13 lab=master_b}
C {lab_pin.sym} 360 100 0 0 {name=l14 lab=master}
C {lab_pin.sym} 400 130 0 1 {name=l15 lab=master_gate}
C {lab_pin.sym} 400 100 0 1 {name=l16 lab=vss}
T {1 fin: minimum, drives one pass gate} 475 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 220 0 0 {name=N5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 400 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 360 220 0 0 {name=l18 lab=rst_b}
C {lab_pin.sym} 400 250 0 1 {name=l19 lab=master_b}
C {lab_pin.sym} 400 220 0 1 {name=l20 lab=vdd}
T {1 fin: minimum, reset only} 475 214 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 320 0 0 {name=N6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 400 290 0 1 {name=l21 lab=master_gate}
C {lab_pin.sym} 360 320 0 0 {name=l22 lab=rst_b}
C {lab_pin.sym} 400 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 400 320 0 1 {name=l24 lab=vss}
T {1 fin: minimum, reset only} 475 314 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 760 0 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l26 lab=master_b}
C {lab_pin.sym} 780 30 0 1 {name=l27 lab=master_up}
C {lab_pin.sym} 780 0 0 1 {name=l28 lab=vdd}
T {1 fin: minimum, keeper only} 855 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 760 100 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 70 0 1 {name=l29 lab=master_down}
C {lab_pin.sym} 740 100 0 0 {name=l30 lab=master_b}
C {lab_pin.sym} 780 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 780 100 0 1 {name=l32 lab=vss}
T {1 fin: minimum, keeper only} 855 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 760 220 0 0 {name=N9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 190 0 1 {name=l33 lab=master_up}
C {lab_pin.sym} 740 220 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 780 250 0 1 {name=l35 lab=master}
C {lab_pin.sym} 780 220 0 1 {name=l36 lab=vdd}
T {1 fin: minimum, keeper only} 855 214 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 760 320 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 290 0 1 {name=l37 lab=master}
C {lab_pin.sym} 740 320 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 780 350 0 1 {name=l39 lab=master_down}
C {lab_pin.sym} 780 320 0 1 {name=l40 lab=vss}
T {1 fin: minimum, keeper only} 855 314 0 0 0.15 0.15 {}
T {slave, open while ck is high} 0 480 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 600 0 0 {name=N11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=master_b}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=slave}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdd}
T {1 fin: minimum pass gate} 95 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 700 0 0 {name=N12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=slave}
C {lab_pin.sym} -20 700 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=master_b}
C {lab_pin.sym} 20 700 0 1 {name=l48 lab=vss}
T {1 fin: minimum pass gate} 95 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 600 0 0 {name=N13 model=pmos_rvt nfin=2}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 360 600 0 0 {name=l50 lab=slave}
C {lab_pin.sym} 400 630 0 1 {name=l51 lab=slave_gate}
C {lab_pin.sym} 400 600 0 1 {name=l52 lab=vdd}
T {2 fins: count drives the 6-fin c2b inverter} 475 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 700 0 0 {name=N14 model=nmos_rvt nfin=2}
C {lab_pin.sym} 400 670 0 1 {name=l53 lab=q}
C {lab_pin.sym} 360 700 0 0 {name=l54 lab=slave}
C {lab_pin.sym} 400 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 400 700 0 1 {name=l56 lab=vss}
T {2 fins: count drives the 6-fin c2b inverter} 475 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 820 0 0 {name=N15 model=pmos_rvt nfin=2}
C {lab_pin.sym} 400 790 0 1 {name=l57 lab=slave_gate}
C {lab_pin.sym} 360 820 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 400 850 0 1 {name=l59 lab=q}
C {lab_pin.sym} 400 820 0 1 {name=l60 lab=vdd}
T {2 fins: in series with N13} 475 814 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 920 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 400 890 0 1 {name=l61 lab=q}
C {lab_pin.sym} 360 920 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 400 950 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 400 920 0 1 {name=l64 lab=vss}
T {1 fin: minimum, reset only} 475 914 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 760 600 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 570 0 1 {name=l65 lab=slave_up}
C {lab_pin.sym} 740 600 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 780 630 0 1 {name=l67 lab=slave}
C {lab_pin.sym} 780 600 0 1 {name=l68 lab=vdd}
T {1 fin: minimum, keeper only} 855 594 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 760 700 0 0 {name=N18 model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 670 0 1 {name=l69 lab=slave}
C {lab_pin.sym} 740 700 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 780 730 0 1 {name=l71 lab=slave_down}
C {lab_pin.sym} 780 700 0 1 {name=l72 lab=vss}
T {1 fin: minimum, keeper only} 855 694 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 760 820 0 0 {name=N19 model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 790 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 740 820 0 0 {name=l74 lab=q}
C {lab_pin.sym} 780 850 0 1 {name=l75 lab=slave_up}
C {lab_pin.sym} 780 820 0 1 {name=l76 lab=vdd}
T {1 fin: minimum, keeper only} 855 814 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 760 920 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 890 0 1 {name=l77 lab=slave_down}
C {lab_pin.sym} 740 920 0 0 {name=l78 lab=q}
C {lab_pin.sym} 780 950 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 780 920 0 1 {name=l80 lab=vss}
T {1 fin: minimum, keeper only} 855 914 0 0 0.15 0.15 {}
T {wire loads} 1140 -120 0 0 0.2 0.2 {}
C {symbols/wire.sym} 1160 -60 0 0 {name=CW1}
C {lab_pin.sym} 1160 -60 0 1 {name=l81 lab=master}
C {symbols/wire.sym} 1160 0 0 0 {name=CW2}
C {lab_pin.sym} 1160 0 0 1 {name=l82 lab=master_b}
C {symbols/wire.sym} 1160 60 0 0 {name=CW3}
C {lab_pin.sym} 1160 60 0 1 {name=l83 lab=master_gate}
C {symbols/wire.sym} 1160 120 0 0 {name=CW4}
C {lab_pin.sym} 1160 120 0 1 {name=l84 lab=master_up}
C {symbols/wire.sym} 1160 180 0 0 {name=CW5}
C {lab_pin.sym} 1160 180 0 1 {name=l85 lab=master_down}
C {symbols/wire.sym} 1160 240 0 0 {name=CW6}
C {lab_pin.sym} 1160 240 0 1 {name=l86 lab=slave}
C {symbols/wire.sym} 1160 300 0 0 {name=CW7}
C {lab_pin.sym} 1160 300 0 1 {name=l87 lab=slave_gate}
C {symbols/wire.sym} 1160 360 0 0 {name=CW8}
C {lab_pin.sym} 1160 360 0 1 {name=l88 lab=slave_up}
C {symbols/wire.sym} 1160 420 0 0 {name=CW9}
C {lab_pin.sym} 1160 420 0 1 {name=l89 lab=slave_down}
C {symbols/wire.sym} 1160 480 0 0 {name=CW10}
C {lab_pin.sym} 1160 480 0 1 {name=l90 lab=q}
