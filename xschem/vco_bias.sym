v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
T {@name} -55 -90 0 0 0.2 0.2 {}
T {vco_bias} -55 75 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vddc dir=inout}
T {vddc} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=en dir=inout}
T {en} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=iref dir=inout}
T {iref} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout}
T {vss} -55 5 0 0 0.15 0.15 {}
L 4 80 -50 60 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=pgate dir=inout}
T {pgate} 15 -55 0 0 0.15 0.15 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=enb dir=inout}
T {enb} 15 -35 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=tap0 dir=inout}
T {tap0} 15 -15 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=tap1 dir=inout}
T {tap1} 15 5 0 0 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=tap2 dir=inout}
T {tap2} 15 25 0 0 0.15 0.15 {}
L 4 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=tap3 dir=inout}
T {tap3} 15 45 0 0 0.15 0.15 {}
