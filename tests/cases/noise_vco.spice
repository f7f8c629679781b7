* vco, written by hand in the form of our flat extraction
.subckt vco vddc vddb vss tune en iref outp outn
X19 top tap3 vss rppd l=3.3u w=2u
X20 tap2 tap1 vss rppd l=2u w=2u
X21 tap0 vss vss rppd l=4u w=2u
X22 tap2 tap3 vss rppd l=1.55u w=2u
X23 tap0 tap1 vss rppd l=2.25u w=2u
X28 top enb vddc vddc sg13_lv_pmos w=20u l=0.13u ng=4
X32 enb en vddc vddc sg13_lv_pmos w=10u l=0.13u ng=2
X25 enb en vss vss sg13_lv_nmos w=10u l=0.13u ng=2
X37 gn0 tap0 vss rppd l=1.5u w=0.5u
X38 gp0 tap0 vss rppd l=1.5u w=0.5u
X39 gp3 tap3 vss rppd l=1.5u w=0.5u
X40 ct pgate vddc vddc sg13_lv_pmos w=400u l=0.5u ng=100
X41 tankn tankp vss vss sg13_lv_nmos w=120u l=0.13u ng=12
X43 vss tankn tankp vss sg13_lv_nmos w=120u l=0.13u ng=12
X44 pgate pgate vddc vddc sg13_lv_pmos w=8u l=0.5u ng=2
X45 gn3 tap3 vss rppd l=1.5u w=0.5u
X46 gp1 tap1 vss rppd l=4.6u w=0.5u
X47 gn1 tap1 vss rppd l=4.6u w=0.5u
X48 tap2 gp2 vss rppd l=4.6u w=0.5u
X49 gn2 tap2 vss rppd l=4.6u w=0.5u
X50 tune gp2 tune vss sg13_lv_nmos w=60u l=0.5u ng=24
X51 tune gn0 tune vss sg13_lv_nmos w=170u l=0.5u ng=68
X52 tune gn2 tune vss sg13_lv_nmos w=60u l=0.5u ng=24
X53 tune gp3 tune vss sg13_lv_nmos w=170u l=0.5u ng=68
X54 tune gn3 tune vss sg13_lv_nmos w=170u l=0.5u ng=68
X55 tune gp0 tune vss sg13_lv_nmos w=170u l=0.5u ng=68
X56 tune gn1 tune vss sg13_lv_nmos w=60u l=0.5u ng=24
X57 tune gp1 tune vss sg13_lv_nmos w=60u l=0.5u ng=24
X58 tune tune tune vss sg13_lv_nmos w=40u l=0.5u ng=16
X59 gp1 tankp cap_cmim l=23u w=23u
X60 gp0 tankp cap_cmim l=40u w=40u
X61 gn1 tankn cap_cmim l=23u w=23u
X62 gn3 tankn cap_cmim l=40u w=40u
X63 tankp gp3 cap_cmim l=40u w=40u
X64 tankp tankn cap_cmim l=24u w=24u
X65 gp2 tankp cap_cmim l=23u w=23u
X66 gn2 tankn cap_cmim l=23u w=23u
X67 gn0 tankn cap_cmim l=40u w=40u
Xspiral1 tankp ct tankn vss inductor3 w=7e-06 s=2.1e-06 d=0.000125 nr_r=4 shunt=0
C12 tankn tankp 21.01568f
C14 tap0 tap1 5.22084f
C8 gp3 tap3 0.03105f
.ends vco
