* tg_mux stand-in: 40 ohm from in0 and 45 ohm from in1 to out, whatever sel
.subckt tg_mux vss out in1 in0 sel vdd
R0 in0 out 40
R1 in1 out 45
Rsel sel vss 1meg
.ends
