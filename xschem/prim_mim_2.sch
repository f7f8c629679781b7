v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Square MIM capacitor of 5 um, the smallest drawn} -160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=p1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=p2 sig_type=std_logic lab=bottom}
C {iopin.sym} -120 -120 0 0 {name=p3 lab=top}
C {iopin.sym} -120 -100 0 0 {name=p4 lab=bottom}
