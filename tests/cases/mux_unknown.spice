* tg_mux that instantiates a subcircuit that no file defines
.subckt tg_mux in0 in1 sel out vdd vss
Xgate in1 sel out vss missing_gate
.ends
