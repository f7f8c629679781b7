* A stand-in for vco_buffer with a known load on each tank node: 200 fF and 5 kohm to
* ground on tankp, 150 fF and 8 kohm on tankn, and nothing on the other ports.
.subckt vco_buffer outn vss tankn pgate tankp enb outp vddb
Cp tankp vss 200f
Rp tankp vss 5k
Cn tankn vss 150f
Rn tankn vss 8k
Rpg pgate vss 1meg
Rop outp vss 1meg
Ron outn vss 1meg
Ren enb vss 1meg
.ends
