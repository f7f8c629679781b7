v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
T {@name} -55 -50 0 0 0.2 0.2 {}
T {analog_pad} -55 35 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pad dir=inout}
T {pad} -55 -15 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
T {vdd} 15 -15 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {vss} 15 5 0 0 0.15 0.15 {}
