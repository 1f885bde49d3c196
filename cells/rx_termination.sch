v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 ohm pad termination, on in long mode} -420 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
T {termination} 0 -10 0 0 0.3 0.3 {}
C {symbols/res.sym} 100 90 0 0 {name=Rterm value=47}
C {lab_pin.sym} 100 60 0 1 {name=l1 lab=pad}
C {lab_pin.sym} 100 120 0 1 {name=l2 lab=foot}
T {47 ohm: 50 ohm with the switch at tt} 40 140 0 0 0.15 0.15 {}
C {symbols/nfet.sym} 540 90 0 0 {name=Nswitch model=nmos_slvt nfin=1500}
C {lab_pin.sym} 560 60 0 1 {name=l3 lab=foot}
C {lab_pin.sym} 520 90 0 0 {name=l4 lab=en}
C {lab_pin.sym} 560 120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 560 90 0 1 {name=l6 lab=vss}
T {1500 fins: 7 to 8 % of the resistor at every corner} 480 140 0 0 0.15 0.15 {}
T {wire loads} 0 250 0 0 0.3 0.3 {}
T {one cwire on every local net} 0 280 0 0 0.15 0.15 {}
C {symbols/wire.sym} 100 320 0 0 {name=CW1}
C {lab_pin.sym} 100 320 0 0 {name=l7 lab=foot}
