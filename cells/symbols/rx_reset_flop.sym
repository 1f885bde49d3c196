v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist rx_reset_flop"
template="name=X1"
spice_primitive=true}
V {}
S {}
E {}
B 4 -60 -110 60 110 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=d dir=in}
T {d} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ck dir=in}
T {ck} -55 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ckb dir=in}
T {ckb} -55 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rst dir=in}
T {rst} -55 34 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rst_b dir=in}
T {rst_b} -55 74 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=q dir=out}
T {q} 55 -86 0 1 0.15 0.15 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {@name} -55 -130 0 0 0.2 0.2 {}
T {rx_reset_flop} -55 115 0 0 0.15 0.15 {}
