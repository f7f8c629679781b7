v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
T {@name} -55 -70 0 0 0.2 0.2 {}
T {vco_buffer} -55 55 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=tankp dir=inout}
T {tankp} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=tankn dir=inout}
T {tankn} -55 -15 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pgate dir=inout}
T {pgate} -55 5 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=enb dir=inout}
T {enb} -55 25 0 0 0.15 0.15 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=inout}
T {outp} 15 -35 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outn dir=inout}
T {outn} 15 -15 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vddb dir=inout}
T {vddb} 15 5 0 0 0.15 0.15 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {vss} 15 25 0 0 0.15 0.15 {}
