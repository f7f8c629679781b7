.subckt analog_pad pad vdd vss
XD1 pad vdd dpantenna l=3u w=3u
.ends
