v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shielded RF pad: the pad and its shield hold no device} -160 -260 0 0 0.3 0.3 {}
C {iopin.sym} -120 -160 0 0 {name=p1 lab=pad}
C {iopin.sym} -120 -140 0 0 {name=p2 lab=vss}
