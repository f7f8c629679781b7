.subckt analog_pad pad vdd vss
C1 pad vss 150f
.ends
