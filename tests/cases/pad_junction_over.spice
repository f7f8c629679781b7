.subckt analog_pad pad vdd vss
C1 pad vss 141.85f
XD1 vss pad dantenna l=3u w=3u
* off the pad, so that ngspice keeps the dpantenna models that the bench alters
XD2 vss vdd dpantenna l=0.78u w=0.78u
.ends
