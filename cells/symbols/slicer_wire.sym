v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist 0 \{cwire*slicer_wire\}"
template="name=CW1"}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -5 10 5 10 {}
L 4 -5 13 5 13 {}
L 4 -5 16 5 16 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
T {@name} 8 2 0 0 0.12 0.12 {}
