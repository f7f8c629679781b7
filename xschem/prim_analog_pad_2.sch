v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Analog pad sample point: 40 um by 10 um dantenna to vss, 0.48 um by 10 um dpantenna to vdd} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/dantenna.sym} 0 0 0 0 {name=D1
model=dantenna
l=10u
w=40u
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 1 {name=p1 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 30 0 1 {name=p2 sig_type=std_logic lab=vss}
C {sg13g2_pr/dpantenna.sym} 200 0 0 0 {name=D2
model=dpantenna
l=10u
w=0.48u
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 30 0 1 {name=p4 sig_type=std_logic lab=pad}
C {iopin.sym} -120 -160 0 0 {name=p5 lab=pad}
C {iopin.sym} -120 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -120 -120 0 0 {name=p7 lab=vss}
