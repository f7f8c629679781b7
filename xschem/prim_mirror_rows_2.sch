v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS mirror 1:6 in two rows, fingers of 2 um by 1 um} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=1u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=p1 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=p3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=bulk}
C {lab_pin.sym} 220 30 0 1 {name=p5 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 0 0 0 {name=p6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 -30 0 1 {name=p7 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 0 0 1 {name=p8 sig_type=std_logic lab=bulk}
C {lab_pin.sym} 420 30 0 1 {name=p9 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 0 0 0 {name=p10 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 -30 0 1 {name=p11 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 0 0 1 {name=p12 sig_type=std_logic lab=bulk}
C {iopin.sym} -120 -160 0 0 {name=p13 lab=ref}
C {iopin.sym} -120 -140 0 0 {name=p14 lab=out}
C {iopin.sym} -120 -120 0 0 {name=p15 lab=s}
C {iopin.sym} -120 -100 0 0 {name=p16 lab=bulk}
