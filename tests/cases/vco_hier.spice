* A vco whose varactors and tail sit in subcells, the tail one level deeper
.subckt vco vddc vddb vss tune en iref outp outn
Xtank tap0 tune vss ct tankp tankn prim_tank
Xcore ct tankp tankn vddc pgate vss core
.ends
.subckt core ct tankp tankn vddc pgate vss
Xpair ct tankp tankn vddc pgate vss vco_pair
.ends
.subckt vco_pair ct tankp tankn vddc pgate vss
XM3 pgate pgate vddc vddc sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM4 ct pgate vddc vddc sg13_lv_pmos w=400u l=0.5u ng=100 m=1
.ends
.subckt prim_tank tap0 tune vss ct tankp tankn
XCcp0 gp0 tankp cap_cmim w=40e-6 l=40e-6 m=1
XMvp0 tune gp0 tune vss sg13_lv_nmos w=170u l=0.5u ng=68 m=1
XRbp0 gp0 tap0 vss rppd w=0.5e-6 l=1.5e-6 m=1 b=0
.ends
