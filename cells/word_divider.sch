v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ph}
C {ipin.sym} -600 40 0 0 {name=p2 lab=rst}
C {opin.sym} -600 80 0 0 {name=p3 lab=c2}
C {opin.sym} -600 120 0 0 {name=p4 lab=c2b}
C {opin.sym} -600 160 0 0 {name=p5 lab=w500}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vss}
T {Bit and word clock divider} -600 -300 0 0 0.4 0.4 {}
T {The divide-by-2 flop takes ph itself as its clock and one inverter for the complement,
to keep the retimer's c2 edge early. Its reset holds the slave low and makes the master
agree with it, so c2 only ever rises on a rising edge of ph. The word counter's masters
are forced to the values that they would load anyway, so its release may come close to a
c2 edge.} -600 380 0 0 0.2 0.2 {}
T {clock complement and reset} -60 -110 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=Nph_invp model=pmos_rvt nfin=2}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 2 0 {name=l8 lab=vdd}
N 20 30 20 50 {lab=ph_inv}
C {lab_pin.sym} 20 50 2 0 {name=l9 lab=ph_inv}
N -20 0 -40 0 {lab=ph}
C {lab_pin.sym} -40 0 0 0 {name=l10 lab=ph}
N 20 0 70 0 {lab=vdd}
C {lab_pin.sym} 70 0 2 0 {name=l11 lab=vdd}
T {2 fins: one flop's clock gates, fast edge} -60 68 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 220 0 0 {name=Nph_invn model=nmos_rvt nfin=2}
N 20 190 20 170 {lab=ph_inv}
C {lab_pin.sym} 20 170 2 0 {name=l12 lab=ph_inv}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 2 0 {name=l13 lab=vss}
N -20 220 -40 220 {lab=ph}
C {lab_pin.sym} -40 220 0 0 {name=l14 lab=ph}
N 20 220 70 220 {lab=vss}
C {lab_pin.sym} 70 220 2 0 {name=l15 lab=vss}
T {2 fins: one flop's clock gates, fast edge} -60 288 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 380 0 0 0 {name=Nrst_invp model=pmos_rvt nfin=1}
N 400 -30 400 -50 {lab=vdd}
C {lab_pin.sym} 400 -50 2 0 {name=l16 lab=vdd}
N 400 30 400 50 {lab=rst_b}
C {lab_pin.sym} 400 50 2 0 {name=l17 lab=rst_b}
N 360 0 340 0 {lab=rst}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=rst}
N 400 0 450 0 {lab=vdd}
C {lab_pin.sym} 450 0 2 0 {name=l19 lab=vdd}
T {1 fin: minimum, two NAND gates} 320 68 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 380 220 0 0 {name=Nrst_invn model=nmos_rvt nfin=1}
N 400 190 400 170 {lab=rst_b}
C {lab_pin.sym} 400 170 2 0 {name=l20 lab=rst_b}
N 400 250 400 270 {lab=vss}
C {lab_pin.sym} 400 270 2 0 {name=l21 lab=vss}
N 360 220 340 220 {lab=rst}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=rst}
N 400 220 450 220 {lab=vss}
C {lab_pin.sym} 450 220 2 0 {name=l23 lab=vss}
T {1 fin: minimum, two NAND gates} 320 288 0 0 0.2 0.2 {}
T {wire loads} 700 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -40 2 0 {name=l24 lab=ph_inv}
C {symbols/wire.sym} 700 -40 0 0 {name=CW1}
C {lab_pin.sym} 700 20 2 0 {name=l25 lab=rst_b}
C {symbols/wire.sym} 700 20 0 0 {name=CW2}
T {ph divided by 2} -60 530 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 640 0 0 {name=Ncount_1 model=pmos_rvt nfin=1}
N 20 610 20 590 {lab=c2b}
C {lab_pin.sym} 20 590 2 0 {name=l26 lab=c2b}
N 20 670 20 690 {lab=count_master}
C {lab_pin.sym} 20 690 2 0 {name=l27 lab=count_master}
N -20 640 -40 640 {lab=ph}
C {lab_pin.sym} -40 640 0 0 {name=l28 lab=ph}
N 20 640 70 640 {lab=vdd}
C {lab_pin.sym} 70 640 2 0 {name=l29 lab=vdd}
T {1 fin: minimum pass gate} -60 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 860 0 0 {name=Ncount_2 model=nmos_rvt nfin=1}
N 20 830 20 810 {lab=count_master}
C {lab_pin.sym} 20 810 2 0 {name=l30 lab=count_master}
N 20 890 20 910 {lab=c2b}
C {lab_pin.sym} 20 910 2 0 {name=l31 lab=c2b}
N -20 860 -40 860 {lab=ph_inv}
C {lab_pin.sym} -40 860 0 0 {name=l32 lab=ph_inv}
N 20 860 70 860 {lab=vss}
C {lab_pin.sym} 70 860 2 0 {name=l33 lab=vss}
T {1 fin: minimum pass gate} -60 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 380 640 0 0 {name=Ncount_3 model=pmos_rvt nfin=1}
N 400 610 400 590 {lab=vdd}
C {lab_pin.sym} 400 590 2 0 {name=l34 lab=vdd}
N 400 670 400 690 {lab=count_master_b}
C {lab_pin.sym} 400 690 2 0 {name=l35 lab=count_master_b}
N 360 640 340 640 {lab=count_master}
C {lab_pin.sym} 340 640 0 0 {name=l36 lab=count_master}
N 400 640 450 640 {lab=vdd}
C {lab_pin.sym} 450 640 2 0 {name=l37 lab=vdd}
T {1 fin: minimum, drives one pass gate} 320 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 380 860 0 0 {name=Ncount_4 model=nmos_rvt nfin=1}
N 400 830 400 810 {lab=count_master_b}
C {lab_pin.sym} 400 810 2 0 {name=l38 lab=count_master_b}
N 400 890 400 910 {lab=count_master_gate}
C {lab_pin.sym} 400 910 2 0 {name=l39 lab=count_master_gate}
N 360 860 340 860 {lab=count_master}
C {lab_pin.sym} 340 860 0 0 {name=l40 lab=count_master}
N 400 860 450 860 {lab=vss}
C {lab_pin.sym} 450 860 2 0 {name=l41 lab=vss}
T {1 fin: minimum, drives one pass gate} 320 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 760 640 0 0 {name=Ncount_5 model=pmos_rvt nfin=1}
N 780 610 780 590 {lab=vdd}
C {lab_pin.sym} 780 590 2 0 {name=l42 lab=vdd}
N 780 670 780 690 {lab=count_master_b}
C {lab_pin.sym} 780 690 2 0 {name=l43 lab=count_master_b}
N 740 640 720 640 {lab=rst_b}
C {lab_pin.sym} 720 640 0 0 {name=l44 lab=rst_b}
N 780 640 830 640 {lab=vdd}
C {lab_pin.sym} 830 640 2 0 {name=l45 lab=vdd}
T {1 fin: minimum, reset only} 700 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 760 860 0 0 {name=Ncount_6 model=nmos_rvt nfin=1}
N 780 830 780 810 {lab=count_master_gate}
C {lab_pin.sym} 780 810 2 0 {name=l46 lab=count_master_gate}
N 780 890 780 910 {lab=vss}
C {lab_pin.sym} 780 910 2 0 {name=l47 lab=vss}
N 740 860 720 860 {lab=rst_b}
C {lab_pin.sym} 720 860 0 0 {name=l48 lab=rst_b}
N 780 860 830 860 {lab=vss}
C {lab_pin.sym} 830 860 2 0 {name=l49 lab=vss}
T {1 fin: minimum, drives one pass gate} 700 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1140 640 0 0 {name=Ncount_7 model=pmos_rvt nfin=1}
N 1160 610 1160 590 {lab=vdd}
C {lab_pin.sym} 1160 590 2 0 {name=l50 lab=vdd}
N 1160 670 1160 690 {lab=count_master_up}
C {lab_pin.sym} 1160 690 2 0 {name=l51 lab=count_master_up}
N 1120 640 1100 640 {lab=count_master_b}
C {lab_pin.sym} 1100 640 0 0 {name=l52 lab=count_master_b}
N 1160 640 1210 640 {lab=vdd}
C {lab_pin.sym} 1210 640 2 0 {name=l53 lab=vdd}
T {1 fin: minimum, keeper only} 1080 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1140 860 0 0 {name=Ncount_8 model=nmos_rvt nfin=1}
N 1160 830 1160 810 {lab=count_master_down}
C {lab_pin.sym} 1160 810 2 0 {name=l54 lab=count_master_down}
N 1160 890 1160 910 {lab=vss}
C {lab_pin.sym} 1160 910 2 0 {name=l55 lab=vss}
N 1120 860 1100 860 {lab=count_master_b}
C {lab_pin.sym} 1100 860 0 0 {name=l56 lab=count_master_b}
N 1160 860 1210 860 {lab=vss}
C {lab_pin.sym} 1210 860 2 0 {name=l57 lab=vss}
T {1 fin: minimum, keeper only} 1080 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1520 640 0 0 {name=Ncount_9 model=pmos_rvt nfin=1}
N 1540 610 1540 590 {lab=count_master_up}
C {lab_pin.sym} 1540 590 2 0 {name=l58 lab=count_master_up}
N 1540 670 1540 690 {lab=count_master}
C {lab_pin.sym} 1540 690 2 0 {name=l59 lab=count_master}
N 1500 640 1480 640 {lab=ph_inv}
C {lab_pin.sym} 1480 640 0 0 {name=l60 lab=ph_inv}
N 1540 640 1590 640 {lab=vdd}
C {lab_pin.sym} 1590 640 2 0 {name=l61 lab=vdd}
T {1 fin: minimum, keeper only} 1460 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1520 860 0 0 {name=Ncount_10 model=nmos_rvt nfin=1}
N 1540 830 1540 810 {lab=count_master}
C {lab_pin.sym} 1540 810 2 0 {name=l62 lab=count_master}
N 1540 890 1540 910 {lab=count_master_down}
C {lab_pin.sym} 1540 910 2 0 {name=l63 lab=count_master_down}
N 1500 860 1480 860 {lab=ph}
C {lab_pin.sym} 1480 860 0 0 {name=l64 lab=ph}
N 1540 860 1590 860 {lab=vss}
C {lab_pin.sym} 1590 860 2 0 {name=l65 lab=vss}
T {1 fin: minimum, keeper only} 1460 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1900 640 0 0 {name=Ncount_11 model=pmos_rvt nfin=1}
N 1920 610 1920 590 {lab=count_master_b}
C {lab_pin.sym} 1920 590 2 0 {name=l66 lab=count_master_b}
N 1920 670 1920 690 {lab=count_slave}
C {lab_pin.sym} 1920 690 2 0 {name=l67 lab=count_slave}
N 1880 640 1860 640 {lab=ph_inv}
C {lab_pin.sym} 1860 640 0 0 {name=l68 lab=ph_inv}
N 1920 640 1970 640 {lab=vdd}
C {lab_pin.sym} 1970 640 2 0 {name=l69 lab=vdd}
T {1 fin: minimum pass gate} 1840 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1900 860 0 0 {name=Ncount_12 model=nmos_rvt nfin=1}
N 1920 830 1920 810 {lab=count_slave}
C {lab_pin.sym} 1920 810 2 0 {name=l70 lab=count_slave}
N 1920 890 1920 910 {lab=count_master_b}
C {lab_pin.sym} 1920 910 2 0 {name=l71 lab=count_master_b}
N 1880 860 1860 860 {lab=ph}
C {lab_pin.sym} 1860 860 0 0 {name=l72 lab=ph}
N 1920 860 1970 860 {lab=vss}
C {lab_pin.sym} 1970 860 2 0 {name=l73 lab=vss}
T {1 fin: minimum pass gate} 1840 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2280 640 0 0 {name=Ncount_13 model=pmos_rvt nfin=2}
N 2300 610 2300 590 {lab=vdd}
C {lab_pin.sym} 2300 590 2 0 {name=l74 lab=vdd}
N 2300 670 2300 690 {lab=count_slave_gate}
C {lab_pin.sym} 2300 690 2 0 {name=l75 lab=count_slave_gate}
N 2260 640 2240 640 {lab=count_slave}
C {lab_pin.sym} 2240 640 0 0 {name=l76 lab=count_slave}
N 2300 640 2350 640 {lab=vdd}
C {lab_pin.sym} 2350 640 2 0 {name=l77 lab=vdd}
T {2 fins: drives the c2b inverter} 2220 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2280 860 0 0 {name=Ncount_14 model=nmos_rvt nfin=2}
N 2300 830 2300 810 {lab=count}
C {lab_pin.sym} 2300 810 2 0 {name=l78 lab=count}
N 2300 890 2300 910 {lab=vss}
C {lab_pin.sym} 2300 910 2 0 {name=l79 lab=vss}
N 2260 860 2240 860 {lab=count_slave}
C {lab_pin.sym} 2240 860 0 0 {name=l80 lab=count_slave}
N 2300 860 2350 860 {lab=vss}
C {lab_pin.sym} 2350 860 2 0 {name=l81 lab=vss}
T {2 fins: drives the c2b inverter} 2220 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2660 640 0 0 {name=Ncount_15 model=pmos_rvt nfin=2}
N 2680 610 2680 590 {lab=count_slave_gate}
C {lab_pin.sym} 2680 590 2 0 {name=l82 lab=count_slave_gate}
N 2680 670 2680 690 {lab=count}
C {lab_pin.sym} 2680 690 2 0 {name=l83 lab=count}
N 2640 640 2620 640 {lab=rst}
C {lab_pin.sym} 2620 640 0 0 {name=l84 lab=rst}
N 2680 640 2730 640 {lab=vdd}
C {lab_pin.sym} 2730 640 2 0 {name=l85 lab=vdd}
T {2 fins: drives the c2b inverter} 2600 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2660 860 0 0 {name=Ncount_16 model=nmos_rvt nfin=1}
N 2680 830 2680 810 {lab=count}
C {lab_pin.sym} 2680 810 2 0 {name=l86 lab=count}
N 2680 890 2680 910 {lab=vss}
C {lab_pin.sym} 2680 910 2 0 {name=l87 lab=vss}
N 2640 860 2620 860 {lab=rst}
C {lab_pin.sym} 2620 860 0 0 {name=l88 lab=rst}
N 2680 860 2730 860 {lab=vss}
C {lab_pin.sym} 2730 860 2 0 {name=l89 lab=vss}
T {1 fin: minimum, reset only} 2600 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3040 640 0 0 {name=Ncount_17 model=pmos_rvt nfin=1}
N 3060 610 3060 590 {lab=count_slave_up}
C {lab_pin.sym} 3060 590 2 0 {name=l90 lab=count_slave_up}
N 3060 670 3060 690 {lab=count_slave}
C {lab_pin.sym} 3060 690 2 0 {name=l91 lab=count_slave}
N 3020 640 3000 640 {lab=ph}
C {lab_pin.sym} 3000 640 0 0 {name=l92 lab=ph}
N 3060 640 3110 640 {lab=vdd}
C {lab_pin.sym} 3110 640 2 0 {name=l93 lab=vdd}
T {1 fin: minimum, keeper only} 2980 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3040 860 0 0 {name=Ncount_18 model=nmos_rvt nfin=1}
N 3060 830 3060 810 {lab=count_slave}
C {lab_pin.sym} 3060 810 2 0 {name=l94 lab=count_slave}
N 3060 890 3060 910 {lab=count_slave_down}
C {lab_pin.sym} 3060 910 2 0 {name=l95 lab=count_slave_down}
N 3020 860 3000 860 {lab=ph_inv}
C {lab_pin.sym} 3000 860 0 0 {name=l96 lab=ph_inv}
N 3060 860 3110 860 {lab=vss}
C {lab_pin.sym} 3110 860 2 0 {name=l97 lab=vss}
T {1 fin: minimum, keeper only} 2980 928 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3420 640 0 0 {name=Ncount_19 model=pmos_rvt nfin=1}
N 3440 610 3440 590 {lab=vdd}
C {lab_pin.sym} 3440 590 2 0 {name=l98 lab=vdd}
N 3440 670 3440 690 {lab=count_slave_up}
C {lab_pin.sym} 3440 690 2 0 {name=l99 lab=count_slave_up}
N 3400 640 3380 640 {lab=count}
C {lab_pin.sym} 3380 640 0 0 {name=l100 lab=count}
N 3440 640 3490 640 {lab=vdd}
C {lab_pin.sym} 3490 640 2 0 {name=l101 lab=vdd}
T {1 fin: minimum, keeper only} 3360 708 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3420 860 0 0 {name=Ncount_20 model=nmos_rvt nfin=1}
N 3440 830 3440 810 {lab=count_slave_down}
C {lab_pin.sym} 3440 810 2 0 {name=l102 lab=count_slave_down}
N 3440 890 3440 910 {lab=vss}
C {lab_pin.sym} 3440 910 2 0 {name=l103 lab=vss}
N 3400 860 3380 860 {lab=count}
C {lab_pin.sym} 3380 860 0 0 {name=l104 lab=count}
N 3440 860 3490 860 {lab=vss}
C {lab_pin.sym} 3490 860 2 0 {name=l105 lab=vss}
T {1 fin: minimum, keeper only} 3360 928 0 0 0.2 0.2 {}
T {wire loads} 3740 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 3740 600 2 0 {name=l106 lab=count_master}
C {symbols/wire.sym} 3740 600 0 0 {name=CW3}
C {lab_pin.sym} 3740 660 2 0 {name=l107 lab=count_master_b}
C {symbols/wire.sym} 3740 660 0 0 {name=CW4}
C {lab_pin.sym} 3740 720 2 0 {name=l108 lab=count_master_up}
C {symbols/wire.sym} 3740 720 0 0 {name=CW5}
C {lab_pin.sym} 3740 780 2 0 {name=l109 lab=count_master_down}
C {symbols/wire.sym} 3740 780 0 0 {name=CW6}
C {lab_pin.sym} 3740 840 2 0 {name=l110 lab=count_slave}
C {symbols/wire.sym} 3740 840 0 0 {name=CW7}
C {lab_pin.sym} 3740 900 2 0 {name=l111 lab=count_slave_up}
C {symbols/wire.sym} 3740 900 0 0 {name=CW8}
C {lab_pin.sym} 4000 600 2 0 {name=l112 lab=count_slave_down}
C {symbols/wire.sym} 4000 600 0 0 {name=CW9}
C {lab_pin.sym} 4000 660 2 0 {name=l113 lab=count_master_gate}
C {symbols/wire.sym} 4000 660 0 0 {name=CW10}
C {lab_pin.sym} 4000 720 2 0 {name=l114 lab=count_slave_gate}
C {symbols/wire.sym} 4000 720 0 0 {name=CW11}
C {lab_pin.sym} 4000 780 2 0 {name=l115 lab=count}
C {symbols/wire.sym} 4000 780 0 0 {name=CW12}
T {word counter, first stage} -60 1170 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 1280 0 0 {name=Nword0_1 model=pmos_rvt nfin=1}
N 20 1250 20 1230 {lab=word1_b}
C {lab_pin.sym} 20 1230 2 0 {name=l116 lab=word1_b}
N 20 1310 20 1330 {lab=word0_master}
C {lab_pin.sym} 20 1330 2 0 {name=l117 lab=word0_master}
N -20 1280 -40 1280 {lab=c2}
C {lab_pin.sym} -40 1280 0 0 {name=l118 lab=c2}
N 20 1280 70 1280 {lab=vdd}
C {lab_pin.sym} 70 1280 2 0 {name=l119 lab=vdd}
T {1 fin: minimum pass gate} -60 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 1500 0 0 {name=Nword0_2 model=nmos_rvt nfin=1}
N 20 1470 20 1450 {lab=word0_master}
C {lab_pin.sym} 20 1450 2 0 {name=l120 lab=word0_master}
N 20 1530 20 1550 {lab=word1_b}
C {lab_pin.sym} 20 1550 2 0 {name=l121 lab=word1_b}
N -20 1500 -40 1500 {lab=c2b}
C {lab_pin.sym} -40 1500 0 0 {name=l122 lab=c2b}
N 20 1500 70 1500 {lab=vss}
C {lab_pin.sym} 70 1500 2 0 {name=l123 lab=vss}
T {1 fin: minimum pass gate} -60 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 380 1280 0 0 {name=Nword0_3 model=pmos_rvt nfin=1}
N 400 1250 400 1230 {lab=vdd}
C {lab_pin.sym} 400 1230 2 0 {name=l124 lab=vdd}
N 400 1310 400 1330 {lab=word0_master_gate}
C {lab_pin.sym} 400 1330 2 0 {name=l125 lab=word0_master_gate}
N 360 1280 340 1280 {lab=word0_master}
C {lab_pin.sym} 340 1280 0 0 {name=l126 lab=word0_master}
N 400 1280 450 1280 {lab=vdd}
C {lab_pin.sym} 450 1280 2 0 {name=l127 lab=vdd}
T {1 fin: minimum, drives one pass gate} 320 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 380 1500 0 0 {name=Nword0_4 model=nmos_rvt nfin=1}
N 400 1470 400 1450 {lab=word0_master_b}
C {lab_pin.sym} 400 1450 2 0 {name=l128 lab=word0_master_b}
N 400 1530 400 1550 {lab=vss}
C {lab_pin.sym} 400 1550 2 0 {name=l129 lab=vss}
N 360 1500 340 1500 {lab=word0_master}
C {lab_pin.sym} 340 1500 0 0 {name=l130 lab=word0_master}
N 400 1500 450 1500 {lab=vss}
C {lab_pin.sym} 450 1500 2 0 {name=l131 lab=vss}
T {1 fin: minimum, drives one pass gate} 320 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 760 1280 0 0 {name=Nword0_5 model=pmos_rvt nfin=1}
N 780 1250 780 1230 {lab=word0_master_gate}
C {lab_pin.sym} 780 1230 2 0 {name=l132 lab=word0_master_gate}
N 780 1310 780 1330 {lab=word0_master_b}
C {lab_pin.sym} 780 1330 2 0 {name=l133 lab=word0_master_b}
N 740 1280 720 1280 {lab=rst}
C {lab_pin.sym} 720 1280 0 0 {name=l134 lab=rst}
N 780 1280 830 1280 {lab=vdd}
C {lab_pin.sym} 830 1280 2 0 {name=l135 lab=vdd}
T {1 fin: minimum, drives one pass gate} 700 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 760 1500 0 0 {name=Nword0_6 model=nmos_rvt nfin=1}
N 780 1470 780 1450 {lab=word0_master_b}
C {lab_pin.sym} 780 1450 2 0 {name=l136 lab=word0_master_b}
N 780 1530 780 1550 {lab=vss}
C {lab_pin.sym} 780 1550 2 0 {name=l137 lab=vss}
N 740 1500 720 1500 {lab=rst}
C {lab_pin.sym} 720 1500 0 0 {name=l138 lab=rst}
N 780 1500 830 1500 {lab=vss}
C {lab_pin.sym} 830 1500 2 0 {name=l139 lab=vss}
T {1 fin: minimum, reset only} 700 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1140 1280 0 0 {name=Nword0_7 model=pmos_rvt nfin=1}
N 1160 1250 1160 1230 {lab=vdd}
C {lab_pin.sym} 1160 1230 2 0 {name=l140 lab=vdd}
N 1160 1310 1160 1330 {lab=word0_master_up}
C {lab_pin.sym} 1160 1330 2 0 {name=l141 lab=word0_master_up}
N 1120 1280 1100 1280 {lab=word0_master_b}
C {lab_pin.sym} 1100 1280 0 0 {name=l142 lab=word0_master_b}
N 1160 1280 1210 1280 {lab=vdd}
C {lab_pin.sym} 1210 1280 2 0 {name=l143 lab=vdd}
T {1 fin: minimum, keeper only} 1080 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1140 1500 0 0 {name=Nword0_8 model=nmos_rvt nfin=1}
N 1160 1470 1160 1450 {lab=word0_master_down}
C {lab_pin.sym} 1160 1450 2 0 {name=l144 lab=word0_master_down}
N 1160 1530 1160 1550 {lab=vss}
C {lab_pin.sym} 1160 1550 2 0 {name=l145 lab=vss}
N 1120 1500 1100 1500 {lab=word0_master_b}
C {lab_pin.sym} 1100 1500 0 0 {name=l146 lab=word0_master_b}
N 1160 1500 1210 1500 {lab=vss}
C {lab_pin.sym} 1210 1500 2 0 {name=l147 lab=vss}
T {1 fin: minimum, keeper only} 1080 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1520 1280 0 0 {name=Nword0_9 model=pmos_rvt nfin=1}
N 1540 1250 1540 1230 {lab=word0_master_up}
C {lab_pin.sym} 1540 1230 2 0 {name=l148 lab=word0_master_up}
N 1540 1310 1540 1330 {lab=word0_master}
C {lab_pin.sym} 1540 1330 2 0 {name=l149 lab=word0_master}
N 1500 1280 1480 1280 {lab=c2b}
C {lab_pin.sym} 1480 1280 0 0 {name=l150 lab=c2b}
N 1540 1280 1590 1280 {lab=vdd}
C {lab_pin.sym} 1590 1280 2 0 {name=l151 lab=vdd}
T {1 fin: minimum, keeper only} 1460 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1520 1500 0 0 {name=Nword0_10 model=nmos_rvt nfin=1}
N 1540 1470 1540 1450 {lab=word0_master}
C {lab_pin.sym} 1540 1450 2 0 {name=l152 lab=word0_master}
N 1540 1530 1540 1550 {lab=word0_master_down}
C {lab_pin.sym} 1540 1550 2 0 {name=l153 lab=word0_master_down}
N 1500 1500 1480 1500 {lab=c2}
C {lab_pin.sym} 1480 1500 0 0 {name=l154 lab=c2}
N 1540 1500 1590 1500 {lab=vss}
C {lab_pin.sym} 1590 1500 2 0 {name=l155 lab=vss}
T {1 fin: minimum, keeper only} 1460 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1900 1280 0 0 {name=Nword0_11 model=pmos_rvt nfin=1}
N 1920 1250 1920 1230 {lab=word0_master_b}
C {lab_pin.sym} 1920 1230 2 0 {name=l156 lab=word0_master_b}
N 1920 1310 1920 1330 {lab=word0_slave}
C {lab_pin.sym} 1920 1330 2 0 {name=l157 lab=word0_slave}
N 1880 1280 1860 1280 {lab=c2b}
C {lab_pin.sym} 1860 1280 0 0 {name=l158 lab=c2b}
N 1920 1280 1970 1280 {lab=vdd}
C {lab_pin.sym} 1970 1280 2 0 {name=l159 lab=vdd}
T {1 fin: minimum pass gate} 1840 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1900 1500 0 0 {name=Nword0_12 model=nmos_rvt nfin=1}
N 1920 1470 1920 1450 {lab=word0_slave}
C {lab_pin.sym} 1920 1450 2 0 {name=l160 lab=word0_slave}
N 1920 1530 1920 1550 {lab=word0_master_b}
C {lab_pin.sym} 1920 1550 2 0 {name=l161 lab=word0_master_b}
N 1880 1500 1860 1500 {lab=c2}
C {lab_pin.sym} 1860 1500 0 0 {name=l162 lab=c2}
N 1920 1500 1970 1500 {lab=vss}
C {lab_pin.sym} 1970 1500 2 0 {name=l163 lab=vss}
T {1 fin: minimum pass gate} 1840 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2280 1280 0 0 {name=Nword0_13 model=pmos_rvt nfin=1}
N 2300 1250 2300 1230 {lab=vdd}
C {lab_pin.sym} 2300 1230 2 0 {name=l164 lab=vdd}
N 2300 1310 2300 1330 {lab=word0_slave_gate}
C {lab_pin.sym} 2300 1330 2 0 {name=l165 lab=word0_slave_gate}
N 2260 1280 2240 1280 {lab=word0_slave}
C {lab_pin.sym} 2240 1280 0 0 {name=l166 lab=word0_slave}
N 2300 1280 2350 1280 {lab=vdd}
C {lab_pin.sym} 2350 1280 2 0 {name=l167 lab=vdd}
T {1 fin: minimum, drives one pass gate} 2220 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2280 1500 0 0 {name=Nword0_14 model=nmos_rvt nfin=1}
N 2300 1470 2300 1450 {lab=word0}
C {lab_pin.sym} 2300 1450 2 0 {name=l168 lab=word0}
N 2300 1530 2300 1550 {lab=vss}
C {lab_pin.sym} 2300 1550 2 0 {name=l169 lab=vss}
N 2260 1500 2240 1500 {lab=word0_slave}
C {lab_pin.sym} 2240 1500 0 0 {name=l170 lab=word0_slave}
N 2300 1500 2350 1500 {lab=vss}
C {lab_pin.sym} 2350 1500 2 0 {name=l171 lab=vss}
T {1 fin: minimum, drives one pass gate} 2220 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2660 1280 0 0 {name=Nword0_15 model=pmos_rvt nfin=1}
N 2680 1250 2680 1230 {lab=word0_slave_gate}
C {lab_pin.sym} 2680 1230 2 0 {name=l172 lab=word0_slave_gate}
N 2680 1310 2680 1330 {lab=word0}
C {lab_pin.sym} 2680 1330 2 0 {name=l173 lab=word0}
N 2640 1280 2620 1280 {lab=rst}
C {lab_pin.sym} 2620 1280 0 0 {name=l174 lab=rst}
N 2680 1280 2730 1280 {lab=vdd}
C {lab_pin.sym} 2730 1280 2 0 {name=l175 lab=vdd}
T {1 fin: minimum, drives one pass gate} 2600 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2660 1500 0 0 {name=Nword0_16 model=nmos_rvt nfin=1}
N 2680 1470 2680 1450 {lab=word0}
C {lab_pin.sym} 2680 1450 2 0 {name=l176 lab=word0}
N 2680 1530 2680 1550 {lab=vss}
C {lab_pin.sym} 2680 1550 2 0 {name=l177 lab=vss}
N 2640 1500 2620 1500 {lab=rst}
C {lab_pin.sym} 2620 1500 0 0 {name=l178 lab=rst}
N 2680 1500 2730 1500 {lab=vss}
C {lab_pin.sym} 2730 1500 2 0 {name=l179 lab=vss}
T {1 fin: minimum, reset only} 2600 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3040 1280 0 0 {name=Nword0_17 model=pmos_rvt nfin=1}
N 3060 1250 3060 1230 {lab=word0_slave_up}
C {lab_pin.sym} 3060 1230 2 0 {name=l180 lab=word0_slave_up}
N 3060 1310 3060 1330 {lab=word0_slave}
C {lab_pin.sym} 3060 1330 2 0 {name=l181 lab=word0_slave}
N 3020 1280 3000 1280 {lab=c2}
C {lab_pin.sym} 3000 1280 0 0 {name=l182 lab=c2}
N 3060 1280 3110 1280 {lab=vdd}
C {lab_pin.sym} 3110 1280 2 0 {name=l183 lab=vdd}
T {1 fin: minimum, keeper only} 2980 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3040 1500 0 0 {name=Nword0_18 model=nmos_rvt nfin=1}
N 3060 1470 3060 1450 {lab=word0_slave}
C {lab_pin.sym} 3060 1450 2 0 {name=l184 lab=word0_slave}
N 3060 1530 3060 1550 {lab=word0_slave_down}
C {lab_pin.sym} 3060 1550 2 0 {name=l185 lab=word0_slave_down}
N 3020 1500 3000 1500 {lab=c2b}
C {lab_pin.sym} 3000 1500 0 0 {name=l186 lab=c2b}
N 3060 1500 3110 1500 {lab=vss}
C {lab_pin.sym} 3110 1500 2 0 {name=l187 lab=vss}
T {1 fin: minimum, keeper only} 2980 1568 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3420 1280 0 0 {name=Nword0_19 model=pmos_rvt nfin=1}
N 3440 1250 3440 1230 {lab=vdd}
C {lab_pin.sym} 3440 1230 2 0 {name=l188 lab=vdd}
N 3440 1310 3440 1330 {lab=word0_slave_up}
C {lab_pin.sym} 3440 1330 2 0 {name=l189 lab=word0_slave_up}
N 3400 1280 3380 1280 {lab=word0}
C {lab_pin.sym} 3380 1280 0 0 {name=l190 lab=word0}
N 3440 1280 3490 1280 {lab=vdd}
C {lab_pin.sym} 3490 1280 2 0 {name=l191 lab=vdd}
T {1 fin: minimum, keeper only} 3360 1348 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3420 1500 0 0 {name=Nword0_20 model=nmos_rvt nfin=1}
N 3440 1470 3440 1450 {lab=word0_slave_down}
C {lab_pin.sym} 3440 1450 2 0 {name=l192 lab=word0_slave_down}
N 3440 1530 3440 1550 {lab=vss}
C {lab_pin.sym} 3440 1550 2 0 {name=l193 lab=vss}
N 3400 1500 3380 1500 {lab=word0}
C {lab_pin.sym} 3380 1500 0 0 {name=l194 lab=word0}
N 3440 1500 3490 1500 {lab=vss}
C {lab_pin.sym} 3490 1500 2 0 {name=l195 lab=vss}
T {1 fin: minimum, keeper only} 3360 1568 0 0 0.2 0.2 {}
T {wire loads} 3740 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 3740 1240 2 0 {name=l196 lab=word0_master}
C {symbols/wire.sym} 3740 1240 0 0 {name=CW13}
C {lab_pin.sym} 3740 1300 2 0 {name=l197 lab=word0_master_b}
C {symbols/wire.sym} 3740 1300 0 0 {name=CW14}
C {lab_pin.sym} 3740 1360 2 0 {name=l198 lab=word0_master_up}
C {symbols/wire.sym} 3740 1360 0 0 {name=CW15}
C {lab_pin.sym} 3740 1420 2 0 {name=l199 lab=word0_master_down}
C {symbols/wire.sym} 3740 1420 0 0 {name=CW16}
C {lab_pin.sym} 3740 1480 2 0 {name=l200 lab=word0_slave}
C {symbols/wire.sym} 3740 1480 0 0 {name=CW17}
C {lab_pin.sym} 3740 1540 2 0 {name=l201 lab=word0_slave_up}
C {symbols/wire.sym} 3740 1540 0 0 {name=CW18}
C {lab_pin.sym} 4000 1240 2 0 {name=l202 lab=word0_slave_down}
C {symbols/wire.sym} 4000 1240 0 0 {name=CW19}
C {lab_pin.sym} 4000 1300 2 0 {name=l203 lab=word0_master_gate}
C {symbols/wire.sym} 4000 1300 0 0 {name=CW20}
C {lab_pin.sym} 4000 1360 2 0 {name=l204 lab=word0_slave_gate}
C {symbols/wire.sym} 4000 1360 0 0 {name=CW21}
C {lab_pin.sym} 4000 1420 2 0 {name=l205 lab=word0}
C {symbols/wire.sym} 4000 1420 0 0 {name=CW22}
T {word counter, second stage} -60 1810 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 1920 0 0 {name=Nword1_1 model=pmos_rvt nfin=1}
N 20 1890 20 1870 {lab=word0}
C {lab_pin.sym} 20 1870 2 0 {name=l206 lab=word0}
N 20 1950 20 1970 {lab=word1_master}
C {lab_pin.sym} 20 1970 2 0 {name=l207 lab=word1_master}
N -20 1920 -40 1920 {lab=c2}
C {lab_pin.sym} -40 1920 0 0 {name=l208 lab=c2}
N 20 1920 70 1920 {lab=vdd}
C {lab_pin.sym} 70 1920 2 0 {name=l209 lab=vdd}
T {1 fin: minimum pass gate} -60 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 2140 0 0 {name=Nword1_2 model=nmos_rvt nfin=1}
N 20 2110 20 2090 {lab=word1_master}
C {lab_pin.sym} 20 2090 2 0 {name=l210 lab=word1_master}
N 20 2170 20 2190 {lab=word0}
C {lab_pin.sym} 20 2190 2 0 {name=l211 lab=word0}
N -20 2140 -40 2140 {lab=c2b}
C {lab_pin.sym} -40 2140 0 0 {name=l212 lab=c2b}
N 20 2140 70 2140 {lab=vss}
C {lab_pin.sym} 70 2140 2 0 {name=l213 lab=vss}
T {1 fin: minimum pass gate} -60 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 380 1920 0 0 {name=Nword1_3 model=pmos_rvt nfin=1}
N 400 1890 400 1870 {lab=vdd}
C {lab_pin.sym} 400 1870 2 0 {name=l214 lab=vdd}
N 400 1950 400 1970 {lab=word1_master_b}
C {lab_pin.sym} 400 1970 2 0 {name=l215 lab=word1_master_b}
N 360 1920 340 1920 {lab=word1_master}
C {lab_pin.sym} 340 1920 0 0 {name=l216 lab=word1_master}
N 400 1920 450 1920 {lab=vdd}
C {lab_pin.sym} 450 1920 2 0 {name=l217 lab=vdd}
T {1 fin: minimum, drives one pass gate} 320 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 380 2140 0 0 {name=Nword1_4 model=nmos_rvt nfin=1}
N 400 2110 400 2090 {lab=word1_master_b}
C {lab_pin.sym} 400 2090 2 0 {name=l218 lab=word1_master_b}
N 400 2170 400 2190 {lab=word1_master_gate}
C {lab_pin.sym} 400 2190 2 0 {name=l219 lab=word1_master_gate}
N 360 2140 340 2140 {lab=word1_master}
C {lab_pin.sym} 340 2140 0 0 {name=l220 lab=word1_master}
N 400 2140 450 2140 {lab=vss}
C {lab_pin.sym} 450 2140 2 0 {name=l221 lab=vss}
T {1 fin: minimum, drives one pass gate} 320 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 760 1920 0 0 {name=Nword1_5 model=pmos_rvt nfin=1}
N 780 1890 780 1870 {lab=vdd}
C {lab_pin.sym} 780 1870 2 0 {name=l222 lab=vdd}
N 780 1950 780 1970 {lab=word1_master_b}
C {lab_pin.sym} 780 1970 2 0 {name=l223 lab=word1_master_b}
N 740 1920 720 1920 {lab=rst_b}
C {lab_pin.sym} 720 1920 0 0 {name=l224 lab=rst_b}
N 780 1920 830 1920 {lab=vdd}
C {lab_pin.sym} 830 1920 2 0 {name=l225 lab=vdd}
T {1 fin: minimum, reset only} 700 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 760 2140 0 0 {name=Nword1_6 model=nmos_rvt nfin=1}
N 780 2110 780 2090 {lab=word1_master_gate}
C {lab_pin.sym} 780 2090 2 0 {name=l226 lab=word1_master_gate}
N 780 2170 780 2190 {lab=vss}
C {lab_pin.sym} 780 2190 2 0 {name=l227 lab=vss}
N 740 2140 720 2140 {lab=rst_b}
C {lab_pin.sym} 720 2140 0 0 {name=l228 lab=rst_b}
N 780 2140 830 2140 {lab=vss}
C {lab_pin.sym} 830 2140 2 0 {name=l229 lab=vss}
T {1 fin: minimum, drives one pass gate} 700 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1140 1920 0 0 {name=Nword1_7 model=pmos_rvt nfin=1}
N 1160 1890 1160 1870 {lab=vdd}
C {lab_pin.sym} 1160 1870 2 0 {name=l230 lab=vdd}
N 1160 1950 1160 1970 {lab=word1_master_up}
C {lab_pin.sym} 1160 1970 2 0 {name=l231 lab=word1_master_up}
N 1120 1920 1100 1920 {lab=word1_master_b}
C {lab_pin.sym} 1100 1920 0 0 {name=l232 lab=word1_master_b}
N 1160 1920 1210 1920 {lab=vdd}
C {lab_pin.sym} 1210 1920 2 0 {name=l233 lab=vdd}
T {1 fin: minimum, keeper only} 1080 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1140 2140 0 0 {name=Nword1_8 model=nmos_rvt nfin=1}
N 1160 2110 1160 2090 {lab=word1_master_down}
C {lab_pin.sym} 1160 2090 2 0 {name=l234 lab=word1_master_down}
N 1160 2170 1160 2190 {lab=vss}
C {lab_pin.sym} 1160 2190 2 0 {name=l235 lab=vss}
N 1120 2140 1100 2140 {lab=word1_master_b}
C {lab_pin.sym} 1100 2140 0 0 {name=l236 lab=word1_master_b}
N 1160 2140 1210 2140 {lab=vss}
C {lab_pin.sym} 1210 2140 2 0 {name=l237 lab=vss}
T {1 fin: minimum, keeper only} 1080 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1520 1920 0 0 {name=Nword1_9 model=pmos_rvt nfin=1}
N 1540 1890 1540 1870 {lab=word1_master_up}
C {lab_pin.sym} 1540 1870 2 0 {name=l238 lab=word1_master_up}
N 1540 1950 1540 1970 {lab=word1_master}
C {lab_pin.sym} 1540 1970 2 0 {name=l239 lab=word1_master}
N 1500 1920 1480 1920 {lab=c2b}
C {lab_pin.sym} 1480 1920 0 0 {name=l240 lab=c2b}
N 1540 1920 1590 1920 {lab=vdd}
C {lab_pin.sym} 1590 1920 2 0 {name=l241 lab=vdd}
T {1 fin: minimum, keeper only} 1460 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1520 2140 0 0 {name=Nword1_10 model=nmos_rvt nfin=1}
N 1540 2110 1540 2090 {lab=word1_master}
C {lab_pin.sym} 1540 2090 2 0 {name=l242 lab=word1_master}
N 1540 2170 1540 2190 {lab=word1_master_down}
C {lab_pin.sym} 1540 2190 2 0 {name=l243 lab=word1_master_down}
N 1500 2140 1480 2140 {lab=c2}
C {lab_pin.sym} 1480 2140 0 0 {name=l244 lab=c2}
N 1540 2140 1590 2140 {lab=vss}
C {lab_pin.sym} 1590 2140 2 0 {name=l245 lab=vss}
T {1 fin: minimum, keeper only} 1460 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1900 1920 0 0 {name=Nword1_11 model=pmos_rvt nfin=1}
N 1920 1890 1920 1870 {lab=word1_master_b}
C {lab_pin.sym} 1920 1870 2 0 {name=l246 lab=word1_master_b}
N 1920 1950 1920 1970 {lab=word1_slave}
C {lab_pin.sym} 1920 1970 2 0 {name=l247 lab=word1_slave}
N 1880 1920 1860 1920 {lab=c2b}
C {lab_pin.sym} 1860 1920 0 0 {name=l248 lab=c2b}
N 1920 1920 1970 1920 {lab=vdd}
C {lab_pin.sym} 1970 1920 2 0 {name=l249 lab=vdd}
T {1 fin: minimum pass gate} 1840 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1900 2140 0 0 {name=Nword1_12 model=nmos_rvt nfin=1}
N 1920 2110 1920 2090 {lab=word1_slave}
C {lab_pin.sym} 1920 2090 2 0 {name=l250 lab=word1_slave}
N 1920 2170 1920 2190 {lab=word1_master_b}
C {lab_pin.sym} 1920 2190 2 0 {name=l251 lab=word1_master_b}
N 1880 2140 1860 2140 {lab=c2}
C {lab_pin.sym} 1860 2140 0 0 {name=l252 lab=c2}
N 1920 2140 1970 2140 {lab=vss}
C {lab_pin.sym} 1970 2140 2 0 {name=l253 lab=vss}
T {1 fin: minimum pass gate} 1840 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2280 1920 0 0 {name=Nword1_13 model=pmos_rvt nfin=1}
N 2300 1890 2300 1870 {lab=vdd}
C {lab_pin.sym} 2300 1870 2 0 {name=l254 lab=vdd}
N 2300 1950 2300 1970 {lab=word1_slave_gate}
C {lab_pin.sym} 2300 1970 2 0 {name=l255 lab=word1_slave_gate}
N 2260 1920 2240 1920 {lab=word1_slave}
C {lab_pin.sym} 2240 1920 0 0 {name=l256 lab=word1_slave}
N 2300 1920 2350 1920 {lab=vdd}
C {lab_pin.sym} 2350 1920 2 0 {name=l257 lab=vdd}
T {1 fin: minimum, drives one inverter} 2220 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2280 2140 0 0 {name=Nword1_14 model=nmos_rvt nfin=1}
N 2300 2110 2300 2090 {lab=word1}
C {lab_pin.sym} 2300 2090 2 0 {name=l258 lab=word1}
N 2300 2170 2300 2190 {lab=vss}
C {lab_pin.sym} 2300 2190 2 0 {name=l259 lab=vss}
N 2260 2140 2240 2140 {lab=word1_slave}
C {lab_pin.sym} 2240 2140 0 0 {name=l260 lab=word1_slave}
N 2300 2140 2350 2140 {lab=vss}
C {lab_pin.sym} 2350 2140 2 0 {name=l261 lab=vss}
T {1 fin: minimum, drives one inverter} 2220 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 2660 1920 0 0 {name=Nword1_15 model=pmos_rvt nfin=1}
N 2680 1890 2680 1870 {lab=word1_slave_gate}
C {lab_pin.sym} 2680 1870 2 0 {name=l262 lab=word1_slave_gate}
N 2680 1950 2680 1970 {lab=word1}
C {lab_pin.sym} 2680 1970 2 0 {name=l263 lab=word1}
N 2640 1920 2620 1920 {lab=rst}
C {lab_pin.sym} 2620 1920 0 0 {name=l264 lab=rst}
N 2680 1920 2730 1920 {lab=vdd}
C {lab_pin.sym} 2730 1920 2 0 {name=l265 lab=vdd}
T {1 fin: minimum, drives one inverter} 2600 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 2660 2140 0 0 {name=Nword1_16 model=nmos_rvt nfin=1}
N 2680 2110 2680 2090 {lab=word1}
C {lab_pin.sym} 2680 2090 2 0 {name=l266 lab=word1}
N 2680 2170 2680 2190 {lab=vss}
C {lab_pin.sym} 2680 2190 2 0 {name=l267 lab=vss}
N 2640 2140 2620 2140 {lab=rst}
C {lab_pin.sym} 2620 2140 0 0 {name=l268 lab=rst}
N 2680 2140 2730 2140 {lab=vss}
C {lab_pin.sym} 2730 2140 2 0 {name=l269 lab=vss}
T {1 fin: minimum, reset only} 2600 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3040 1920 0 0 {name=Nword1_17 model=pmos_rvt nfin=1}
N 3060 1890 3060 1870 {lab=word1_slave_up}
C {lab_pin.sym} 3060 1870 2 0 {name=l270 lab=word1_slave_up}
N 3060 1950 3060 1970 {lab=word1_slave}
C {lab_pin.sym} 3060 1970 2 0 {name=l271 lab=word1_slave}
N 3020 1920 3000 1920 {lab=c2}
C {lab_pin.sym} 3000 1920 0 0 {name=l272 lab=c2}
N 3060 1920 3110 1920 {lab=vdd}
C {lab_pin.sym} 3110 1920 2 0 {name=l273 lab=vdd}
T {1 fin: minimum, keeper only} 2980 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3040 2140 0 0 {name=Nword1_18 model=nmos_rvt nfin=1}
N 3060 2110 3060 2090 {lab=word1_slave}
C {lab_pin.sym} 3060 2090 2 0 {name=l274 lab=word1_slave}
N 3060 2170 3060 2190 {lab=word1_slave_down}
C {lab_pin.sym} 3060 2190 2 0 {name=l275 lab=word1_slave_down}
N 3020 2140 3000 2140 {lab=c2b}
C {lab_pin.sym} 3000 2140 0 0 {name=l276 lab=c2b}
N 3060 2140 3110 2140 {lab=vss}
C {lab_pin.sym} 3110 2140 2 0 {name=l277 lab=vss}
T {1 fin: minimum, keeper only} 2980 2208 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 3420 1920 0 0 {name=Nword1_19 model=pmos_rvt nfin=1}
N 3440 1890 3440 1870 {lab=vdd}
C {lab_pin.sym} 3440 1870 2 0 {name=l278 lab=vdd}
N 3440 1950 3440 1970 {lab=word1_slave_up}
C {lab_pin.sym} 3440 1970 2 0 {name=l279 lab=word1_slave_up}
N 3400 1920 3380 1920 {lab=word1}
C {lab_pin.sym} 3380 1920 0 0 {name=l280 lab=word1}
N 3440 1920 3490 1920 {lab=vdd}
C {lab_pin.sym} 3490 1920 2 0 {name=l281 lab=vdd}
T {1 fin: minimum, keeper only} 3360 1988 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 3420 2140 0 0 {name=Nword1_20 model=nmos_rvt nfin=1}
N 3440 2110 3440 2090 {lab=word1_slave_down}
C {lab_pin.sym} 3440 2090 2 0 {name=l282 lab=word1_slave_down}
N 3440 2170 3440 2190 {lab=vss}
C {lab_pin.sym} 3440 2190 2 0 {name=l283 lab=vss}
N 3400 2140 3380 2140 {lab=word1}
C {lab_pin.sym} 3380 2140 0 0 {name=l284 lab=word1}
N 3440 2140 3490 2140 {lab=vss}
C {lab_pin.sym} 3490 2140 2 0 {name=l285 lab=vss}
T {1 fin: minimum, keeper only} 3360 2208 0 0 0.2 0.2 {}
T {wire loads} 3740 1830 0 0 0.2 0.2 {}
C {lab_pin.sym} 3740 1880 2 0 {name=l286 lab=word1_master}
C {symbols/wire.sym} 3740 1880 0 0 {name=CW23}
C {lab_pin.sym} 3740 1940 2 0 {name=l287 lab=word1_master_b}
C {symbols/wire.sym} 3740 1940 0 0 {name=CW24}
C {lab_pin.sym} 3740 2000 2 0 {name=l288 lab=word1_master_up}
C {symbols/wire.sym} 3740 2000 0 0 {name=CW25}
C {lab_pin.sym} 3740 2060 2 0 {name=l289 lab=word1_master_down}
C {symbols/wire.sym} 3740 2060 0 0 {name=CW26}
C {lab_pin.sym} 3740 2120 2 0 {name=l290 lab=word1_slave}
C {symbols/wire.sym} 3740 2120 0 0 {name=CW27}
C {lab_pin.sym} 3740 2180 2 0 {name=l291 lab=word1_slave_up}
C {symbols/wire.sym} 3740 2180 0 0 {name=CW28}
C {lab_pin.sym} 4000 1880 2 0 {name=l292 lab=word1_slave_down}
C {symbols/wire.sym} 4000 1880 0 0 {name=CW29}
C {lab_pin.sym} 4000 1940 2 0 {name=l293 lab=word1_master_gate}
C {symbols/wire.sym} 4000 1940 0 0 {name=CW30}
C {lab_pin.sym} 4000 2000 2 0 {name=l294 lab=word1_slave_gate}
C {symbols/wire.sym} 4000 2000 0 0 {name=CW31}
C {lab_pin.sym} 4000 2060 2 0 {name=l295 lab=word1}
C {symbols/wire.sym} 4000 2060 0 0 {name=CW32}
T {outputs} -60 2450 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 2560 0 0 {name=Nc2b_outp model=pmos_rvt nfin=6}
N 20 2530 20 2510 {lab=vdd}
C {lab_pin.sym} 20 2510 2 0 {name=l296 lab=vdd}
N 20 2590 20 2610 {lab=c2b}
C {lab_pin.sym} 20 2610 2 0 {name=l297 lab=c2b}
N -20 2560 -40 2560 {lab=count}
C {lab_pin.sym} -40 2560 0 0 {name=l298 lab=count}
N 20 2560 70 2560 {lab=vdd}
C {lab_pin.sym} 70 2560 2 0 {name=l299 lab=vdd}
T {6 fins: twelve retimer flops and the c2 inverter} -60 2628 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 0 2780 0 0 {name=Nc2b_outn model=nmos_rvt nfin=6}
N 20 2750 20 2730 {lab=c2b}
C {lab_pin.sym} 20 2730 2 0 {name=l300 lab=c2b}
N 20 2810 20 2830 {lab=vss}
C {lab_pin.sym} 20 2830 2 0 {name=l301 lab=vss}
N -20 2780 -40 2780 {lab=count}
C {lab_pin.sym} -40 2780 0 0 {name=l302 lab=count}
N 20 2780 70 2780 {lab=vss}
C {lab_pin.sym} 70 2780 2 0 {name=l303 lab=vss}
T {6 fins: twelve retimer flops and the c2 inverter} -60 2848 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 380 2560 0 0 {name=Nc2_outp model=pmos_rvt nfin=8}
N 400 2530 400 2510 {lab=vdd}
C {lab_pin.sym} 400 2510 2 0 {name=l304 lab=vdd}
N 400 2590 400 2610 {lab=c2}
C {lab_pin.sym} 400 2610 2 0 {name=l305 lab=c2}
N 360 2560 340 2560 {lab=c2b}
C {lab_pin.sym} 340 2560 0 0 {name=l306 lab=c2b}
N 400 2560 450 2560 {lab=vdd}
C {lab_pin.sym} 450 2560 2 0 {name=l307 lab=vdd}
T {8 fins: twelve retimer flops and the RTL clock pins} 320 2628 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 380 2780 0 0 {name=Nc2_outn model=nmos_rvt nfin=8}
N 400 2750 400 2730 {lab=c2}
C {lab_pin.sym} 400 2730 2 0 {name=l308 lab=c2}
N 400 2810 400 2830 {lab=vss}
C {lab_pin.sym} 400 2830 2 0 {name=l309 lab=vss}
N 360 2780 340 2780 {lab=c2b}
C {lab_pin.sym} 340 2780 0 0 {name=l310 lab=c2b}
N 400 2780 450 2780 {lab=vss}
C {lab_pin.sym} 450 2780 2 0 {name=l311 lab=vss}
T {8 fins: twelve retimer flops and the RTL clock pins} 320 2848 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 760 2560 0 0 {name=Nword_invp model=pmos_rvt nfin=1}
N 780 2530 780 2510 {lab=vdd}
C {lab_pin.sym} 780 2510 2 0 {name=l312 lab=vdd}
N 780 2590 780 2610 {lab=word1_b}
C {lab_pin.sym} 780 2610 2 0 {name=l313 lab=word1_b}
N 740 2560 720 2560 {lab=word1}
C {lab_pin.sym} 720 2560 0 0 {name=l314 lab=word1}
N 780 2560 830 2560 {lab=vdd}
C {lab_pin.sym} 830 2560 2 0 {name=l315 lab=vdd}
T {1 fin: minimum, one pass gate and one inverter} 700 2628 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 760 2780 0 0 {name=Nword_invn model=nmos_rvt nfin=1}
N 780 2750 780 2730 {lab=word1_b}
C {lab_pin.sym} 780 2730 2 0 {name=l316 lab=word1_b}
N 780 2810 780 2830 {lab=vss}
C {lab_pin.sym} 780 2830 2 0 {name=l317 lab=vss}
N 740 2780 720 2780 {lab=word1}
C {lab_pin.sym} 720 2780 0 0 {name=l318 lab=word1}
N 780 2780 830 2780 {lab=vss}
C {lab_pin.sym} 830 2780 2 0 {name=l319 lab=vss}
T {1 fin: minimum, one pass gate and one inverter} 700 2848 0 0 0.2 0.2 {}
C {symbols/pfet.sym} 1140 2560 0 0 {name=Nw500_outp model=pmos_rvt nfin=2}
N 1160 2530 1160 2510 {lab=vdd}
C {lab_pin.sym} 1160 2510 2 0 {name=l320 lab=vdd}
N 1160 2590 1160 2610 {lab=w500}
C {lab_pin.sym} 1160 2610 2 0 {name=l321 lab=w500}
N 1120 2560 1100 2560 {lab=word1_b}
C {lab_pin.sym} 1100 2560 0 0 {name=l322 lab=word1_b}
N 1160 2560 1210 2560 {lab=vdd}
C {lab_pin.sym} 1210 2560 2 0 {name=l323 lab=vdd}
T {2 fins: FIFO write clock pins} 1080 2628 0 0 0.2 0.2 {}
C {symbols/nfet.sym} 1140 2780 0 0 {name=Nw500_outn model=nmos_rvt nfin=2}
N 1160 2750 1160 2730 {lab=w500}
C {lab_pin.sym} 1160 2730 2 0 {name=l324 lab=w500}
N 1160 2810 1160 2830 {lab=vss}
C {lab_pin.sym} 1160 2830 2 0 {name=l325 lab=vss}
N 1120 2780 1100 2780 {lab=word1_b}
C {lab_pin.sym} 1100 2780 0 0 {name=l326 lab=word1_b}
N 1160 2780 1210 2780 {lab=vss}
C {lab_pin.sym} 1210 2780 2 0 {name=l327 lab=vss}
T {2 fins: FIFO write clock pins} 1080 2848 0 0 0.2 0.2 {}
T {wire loads} 1460 2470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2520 2 0 {name=l328 lab=c2b}
C {symbols/wire.sym} 1460 2520 0 0 {name=CW33}
C {lab_pin.sym} 1460 2580 2 0 {name=l329 lab=c2}
C {symbols/wire.sym} 1460 2580 0 0 {name=CW34}
C {lab_pin.sym} 1460 2640 2 0 {name=l330 lab=word1_b}
C {symbols/wire.sym} 1460 2640 0 0 {name=CW35}
C {lab_pin.sym} 1460 2700 2 0 {name=l331 lab=w500}
C {symbols/wire.sym} 1460 2700 0 0 {name=CW36}
