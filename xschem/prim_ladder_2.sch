v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder second point: 5 by 50, 2 by 0.5 and 3.5 by 12 um rppd} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0
w=5e-6
l=50e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 30 0 0 {name=p2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=2e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=p3 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 200 30 0 0 {name=p4 sig_type=std_logic lab=tap0}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2
w=3.5e-6
l=12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=p5 sig_type=std_logic lab=top}
C {lab_pin.sym} 400 30 0 0 {name=p6 sig_type=std_logic lab=tap1}
C {iopin.sym} -120 -160 0 0 {name=p7 lab=vss}
C {iopin.sym} -120 -140 0 0 {name=p8 lab=tap0}
C {iopin.sym} -120 -120 0 0 {name=p9 lab=tap1}
C {iopin.sym} -120 -100 0 0 {name=p10 lab=top}
