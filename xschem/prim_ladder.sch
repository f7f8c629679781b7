v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-bias ladder of the vco bias cell, rppd 2 um wide, 0.6 mA} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rl0
w=2e-6
l=6.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 0 30 0 0 {name=p2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rl1
w=2e-6
l=1.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=p3 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 200 30 0 0 {name=p4 sig_type=std_logic lab=tap0}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rl2
w=2e-6
l=0.955e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=p5 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 400 30 0 0 {name=p6 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rl3
w=2e-6
l=0.965e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=p7 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 600 30 0 0 {name=p8 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rl4
w=2e-6
l=3.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=p9 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 30 0 0 {name=p10 sig_type=std_logic lab=tap3}
C {iopin.sym} -120 -160 0 0 {name=p11 lab=vss}
C {iopin.sym} -120 -140 0 0 {name=p12 lab=tap0}
C {iopin.sym} -120 -120 0 0 {name=p13 lab=tap1}
C {iopin.sym} -120 -100 0 0 {name=p14 lab=tap2}
C {iopin.sym} -120 -80 0 0 {name=p15 lab=tap3}
C {iopin.sym} -120 -60 0 0 {name=p16 lab=top}
