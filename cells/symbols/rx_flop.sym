v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist rx_flop"
template="name=X1"
spice_primitive=true}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
T {d} -55 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck dir=in}
T {ck} -55 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ckb dir=in}
T {ckb} -55 34 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
T {q} 55 -46 0 1 0.15 0.15 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@name} -55 -90 0 0 0.2 0.2 {}
T {rx_flop} -55 75 0 0 0.15 0.15 {}
