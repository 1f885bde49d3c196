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
agree with it, so c2 only ever rises on a rising edge of ph. The word counter's masters are
open while c2 is held low, and their reset gates have let go by the time the first c2 edge
after the release closes them, so the release may come close to a ph edge.} -600 380 0 0 0.2 0.2 {}
T {clock complement and reset} -60 -110 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=Nph_invp model=pmos_rvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ph_inv}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: one flop's clock gates, fast edge} 95 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 100 0 0 {name=Nph_invn model=nmos_rvt nfin=2}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=ph_inv}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ph}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {2 fins: one flop's clock gates, fast edge} 95 94 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 0 0 0 {name=Nrst_invp model=pmos_rvt nfin=1}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 400 30 0 1 {name=l11 lab=rst_b}
C {lab_pin.sym} 400 0 0 1 {name=l12 lab=vdd}
T {1 fin: minimum, three NAND gates} 475 -6 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 100 0 0 {name=Nrst_invn model=nmos_rvt nfin=1}
C {lab_pin.sym} 400 70 0 1 {name=l13 lab=rst_b}
C {lab_pin.sym} 360 100 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 400 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 100 0 1 {name=l16 lab=vss}
T {1 fin: minimum, three NAND gates} 475 94 0 0 0.15 0.15 {}
T {wire loads} 700 -90 0 0 0.2 0.2 {}
C {symbols/wire.sym} 720 -30 0 0 {name=CW1}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=ph_inv}
C {symbols/wire.sym} 720 30 0 0 {name=CW2}
C {lab_pin.sym} 720 30 0 1 {name=l18 lab=rst_b}
T {ph divided by 2} -60 640 0 0 0.3 0.3 {}
C {symbols/rx_reset_flop.sym} 100 780 0 0 {name=Xcount}
C {lab_pin.sym} 20 700 0 0 {name=l19 lab=c2b}
C {lab_pin.sym} 20 740 0 0 {name=l20 lab=ph}
C {lab_pin.sym} 20 780 0 0 {name=l21 lab=ph_inv}
C {lab_pin.sym} 20 820 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 20 860 0 0 {name=l23 lab=rst_b}
C {lab_pin.sym} 180 700 0 1 {name=l24 lab=count}
C {lab_pin.sym} 100 650 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 100 910 0 1 {name=l26 lab=vss}
T {word counter} -60 1040 0 0 0.3 0.3 {}
C {symbols/rx_reset_flop.sym} 100 1180 0 0 {name=Xword0}
C {lab_pin.sym} 20 1100 0 0 {name=l27 lab=word1_b}
C {lab_pin.sym} 20 1140 0 0 {name=l28 lab=c2}
C {lab_pin.sym} 20 1180 0 0 {name=l29 lab=c2b}
C {lab_pin.sym} 20 1220 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 20 1260 0 0 {name=l31 lab=rst_b}
C {lab_pin.sym} 180 1100 0 1 {name=l32 lab=word0}
C {lab_pin.sym} 100 1050 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 100 1310 0 1 {name=l34 lab=vss}
C {symbols/rx_reset_flop.sym} 400 1180 0 0 {name=Xword1}
C {lab_pin.sym} 320 1100 0 0 {name=l35 lab=word0}
C {lab_pin.sym} 320 1140 0 0 {name=l36 lab=c2}
C {lab_pin.sym} 320 1180 0 0 {name=l37 lab=c2b}
C {lab_pin.sym} 320 1220 0 0 {name=l38 lab=rst}
C {lab_pin.sym} 320 1260 0 0 {name=l39 lab=rst_b}
C {lab_pin.sym} 480 1100 0 1 {name=l40 lab=word1}
C {lab_pin.sym} 400 1050 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 400 1310 0 1 {name=l42 lab=vss}
T {outputs} -60 1440 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 1560 0 0 {name=Nc2b_outp model=pmos_rvt nfin=6}
C {lab_pin.sym} 20 1530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l44 lab=count}
C {lab_pin.sym} 20 1590 0 1 {name=l45 lab=c2b}
C {lab_pin.sym} 20 1560 0 1 {name=l46 lab=vdd}
T {6 fins: twelve retimer flops and the c2 inverter} 95 1554 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 0 1660 0 0 {name=Nc2b_outn model=nmos_rvt nfin=6}
C {lab_pin.sym} 20 1630 0 1 {name=l47 lab=c2b}
C {lab_pin.sym} -20 1660 0 0 {name=l48 lab=count}
C {lab_pin.sym} 20 1690 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 1660 0 1 {name=l50 lab=vss}
T {6 fins: twelve retimer flops and the c2 inverter} 95 1654 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 380 1560 0 0 {name=Nc2_outp model=pmos_rvt nfin=8}
C {lab_pin.sym} 400 1530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 360 1560 0 0 {name=l52 lab=c2b}
C {lab_pin.sym} 400 1590 0 1 {name=l53 lab=c2}
C {lab_pin.sym} 400 1560 0 1 {name=l54 lab=vdd}
T {8 fins: twelve retimer flops and the RTL clock pins} 475 1554 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 380 1660 0 0 {name=Nc2_outn model=nmos_rvt nfin=8}
C {lab_pin.sym} 400 1630 0 1 {name=l55 lab=c2}
C {lab_pin.sym} 360 1660 0 0 {name=l56 lab=c2b}
C {lab_pin.sym} 400 1690 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 400 1660 0 1 {name=l58 lab=vss}
T {8 fins: twelve retimer flops and the RTL clock pins} 475 1654 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 760 1560 0 0 {name=Nword_invp model=pmos_rvt nfin=1}
C {lab_pin.sym} 780 1530 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 1560 0 0 {name=l60 lab=word1}
C {lab_pin.sym} 780 1590 0 1 {name=l61 lab=word1_b}
C {lab_pin.sym} 780 1560 0 1 {name=l62 lab=vdd}
T {1 fin: minimum, one pass gate and one inverter} 855 1554 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 760 1660 0 0 {name=Nword_invn model=nmos_rvt nfin=1}
C {lab_pin.sym} 780 1630 0 1 {name=l63 lab=word1_b}
C {lab_pin.sym} 740 1660 0 0 {name=l64 lab=word1}
C {lab_pin.sym} 780 1690 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 780 1660 0 1 {name=l66 lab=vss}
T {1 fin: minimum, one pass gate and one inverter} 855 1654 0 0 0.15 0.15 {}
C {symbols/pfet.sym} 1140 1560 0 0 {name=Nw500_outp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1160 1530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1120 1560 0 0 {name=l68 lab=word1_b}
C {lab_pin.sym} 1160 1590 0 1 {name=l69 lab=w500}
C {lab_pin.sym} 1160 1560 0 1 {name=l70 lab=vdd}
T {2 fins: FIFO write clock pins} 1235 1554 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 1140 1660 0 0 {name=Nw500_outn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 1630 0 1 {name=l71 lab=w500}
C {lab_pin.sym} 1120 1660 0 0 {name=l72 lab=word1_b}
C {lab_pin.sym} 1160 1690 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1160 1660 0 1 {name=l74 lab=vss}
T {2 fins: FIFO write clock pins} 1235 1654 0 0 0.15 0.15 {}
T {wire loads} 1460 1440 0 0 0.2 0.2 {}
C {symbols/wire.sym} 1480 1500 0 0 {name=CW3}
C {lab_pin.sym} 1480 1500 0 1 {name=l75 lab=c2b}
C {symbols/wire.sym} 1480 1560 0 0 {name=CW4}
C {lab_pin.sym} 1480 1560 0 1 {name=l76 lab=c2}
C {symbols/wire.sym} 1480 1620 0 0 {name=CW5}
C {lab_pin.sym} 1480 1620 0 1 {name=l77 lab=word1_b}
C {symbols/wire.sym} 1480 1680 0 0 {name=CW6}
C {lab_pin.sym} 1480 1680 0 1 {name=l78 lab=w500}
