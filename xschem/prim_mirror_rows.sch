v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS tail mirror 1:50 in three rows, fingers of 4 um by 0.5 um: the vco's tail} -160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2
l=0.5u
w=400u
ng=100
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3
l=0.5u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=bulk}
C {lab_pin.sym} 220 -30 0 1 {name=p5 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 0 0 0 {name=p6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=p7 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 0 0 1 {name=p8 sig_type=std_logic lab=bulk}
C {lab_pin.sym} 420 -30 0 1 {name=p9 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 0 0 0 {name=p10 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 30 0 1 {name=p11 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 0 0 1 {name=p12 sig_type=std_logic lab=bulk}
C {iopin.sym} -120 -160 0 0 {name=p13 lab=ref}
C {iopin.sym} -120 -140 0 0 {name=p14 lab=out}
C {iopin.sym} -120 -120 0 0 {name=p15 lab=s}
C {iopin.sym} -120 -100 0 0 {name=p16 lab=bulk}
