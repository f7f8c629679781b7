# VCO layout

The vco is laid out from subcells that each pass signoff's drc, lvs and pex on their own, with the schematic that `xschem/vco.tcl` writes for each (`doc/vco_design.md`). vco_pair, vco_bias, vco_buffer and the top cell are drawn, and signoff judges the rows on our extraction of the top cell (section The top cell).

## Lines that carry direct current

Every line on the path of a DC current is sized for that current at 125 C. The process specification gives current limits for 11 years at 105 C only (section 2.15: 1 mA/um on Metal1 wider than 0.36 um, 2 mA/um on Metal2 to Metal5, 0.3 mA a contact and 0.4 mA a Via1 to Via4). For 125 C we halve them, our own assumption for the faster electromigration there, which no kit document states: 0.5 mA/um on Metal1, 1 mA/um on Metal2 to Metal5, 0.15 mA a contact and 0.2 mA a via. The current we size for is the largest of any corner or mismatch sample in the vco bench, which covers the 125 C corners.

## vco_pair

The cross-coupled pair (xpair, 12 fingers of 10 um by 0.13 um a side, its own p ring) sits on top, nearest the tank, and the 1:50 tail mirror (mirror, fingers of 4 um by 0.5 um in three rows of 17 pairs, its own n ring) under it, both centred on the vco's centre line. Each row's Metal2 tracks end in Metal3 collectors at both ends of the row, so that a row's current leaves it at both ends.

| Port | Layer | Place | Net |
|---|---|---|---|
| tankp | Metal4 | bar above the pair, joined to the d1 collectors, reaching 17 um to the left under the tank's tankp bus | drain of M1 |
| tankn | Metal4 | bar above tankp, joined to the d2 collectors, reaching 17 um to the right | drain of M2 |
| ct | Metal5 | top of a 4 um riser on the centre line, from the bar over the mirror's out collectors | tail drain |
| vss | Metal4 | left end of the vss exit: the bar between pair and mirror, joined to the pair's source collectors and, through a via stack, to its p ring, runs down at both ends and out under the tail's collectors to both edges | pair sources and body |
| vddc | Metal4 | bar under the mirror, joined to its source collectors and its n ring | tail and reference sources, NWell |
| pgate | Metal3 | top of the mirror's left reference collector | mirror gate |

The tail current is sized for 3.7 mA, the largest core current of any corner and sample (3.669 mA at fast_cold with the present sizes on the extracted vco, 3.674 mA when the pair was drawn, which also holds the ladder's 0.6 mA that the tail does not carry). Each drain of the pair carries half of it. The cut counts are those of the written GDS.

| Line | Current | Drawn | Carries |
|---|---|---|---|
| vddc and vss bars, Metal4 | 3.7 mA | 4 um | 4 mA |
| vss exits to the edges, Metal4, each | 3.7 mA | 4 um | 4 mA |
| ct bar and riser, Metal5 | 3.7 mA | 4 um | 4 mA |
| Via3 and Via4 from the mirror's collectors to the vddc bar and the ct bar | 1.85 mA at each end | 16 and 32 cuts | 3.2 and 6.4 mA |
| Mirror's s and out collectors, Metal3 | 1.85 mA at each end | 2 um | 2 mA |
| Mirror's row tracks, Metal2 | 0.62 mA at each end of a row | 1.17 um | 1.17 mA |
| Via2 from a mirror track to its collector | 0.62 mA | 8 cuts | 1.6 mA |
| Pair's collectors, Metal3, and its tracks, Metal2 | 1.85 mA at each end | 2 um | 2 mA |
| Via2 from a pair track to its collector, Via3 to its bar | 1.85 mA | 16 and 32 cuts | 3.2 and 6.4 mA |
| tankp and tankn bars, Metal4 | 1.85 mA | 2 um | 2 mA |

vco_pair takes its sizes from `xschem/vco_sizes.tcl`: the pair from `pair`, the mirror from `reference` and `tail`, whose fingers must be of one size, folded by `beltank::mirror_fold` into the first of three, four or two rows that the mirror primitive accepts. The mirror has a fixed room of 36.22 by 18.565 um, which the design's mirror fills. A smaller mirror, such as the half-tail fault's (200 um as 100 fingers of 2 um, the reference as four fingers of 2 um, four rows of 13 pairs, 29.18 by 16.26 um), hangs centred from the top of the room, and short Metal3 jogs carry its left ref and s collectors to where the design's are, so that pgate and vddc stay where the top cell takes them; a larger mirror is refused. For the design's mirror the jogs fall on the collectors, and the GDS written is the same as before the change (KLayout's LayoutDiff of the two files).

The reference branch (50 uA) and the bodies carry no current worth sizing. vco_pair passes signoff's drc, lvs and pex and our own latch-up, wide-line and antenna checks, 1732.6 um2 (`signoff run signoff/vco.toml --only drc,lvs,pex`).

## vco_bias

`layout/vco_bias.tcl` draws the bias and enable cell from the sizes in `xschem/vco_sizes.tcl`, with the device, ladder and mim primitives (`doc/primitives.md`). Along the bottom, left to right: the pull-up M9 (p, 2 fingers of 1.2 um), the inverter's M6 (p, 2 of 5 um), the ladder switch M5 (p, 4 of 5 um), the enable switch M8 (n, 2 of 2 um) and the inverter's M7 (n, 2 of 5 um), each in its own ring with dummies, and the gate-bias ladder Rl0 to Rl4 (rppd 2 um wide) in its p ring. Above the row runs a channel of Metal4 buses, one a net; each Metal2 track of a device rises on its own Metal3 riser to its bus, and each device ring is tied through a Metal2 and Metal3 stack to vddc (n rings) or vss (p rings). Above the channel sits the precharge capacitor C2 (33.5 um, trimmed on the extracted vco, doc/vco_design.md): its top plate's TopMetal1 runs down past the bottom plate onto a Metal5 island that drops to the pgate bus, and the bottom plate's Metal5 tab drops to the enb bus.

| Port | Layer | Place | Net |
|---|---|---|---|
| vss | Metal4 | left end of the lowest bus | M7 source, n device and ladder rings, the ladder's lower end |
| vddc | Metal4 | left end of the second bus | sources of M9, M6, M5 and their n rings |
| iref | Metal4 | left end of the fourth bus | source of M8 |
| en | Metal4 | left end of the fifth bus | gates of M9, M8, M6, M7 |
| enb | Metal4 | left end of the sixth bus | M6 and M7 drains, M5 gate, C2 bottom plate |
| pgate | Metal4 | left end of the top bus | M9 and M8 drains, C2 top plate |
| tap0 to tap3 | Metal1 | the ladder's joining bands | ladder taps |

The third bus, top, joins the drain of M5 to the ladder's upper end and has no port. The ladder's path from vddc through M5 and the ladder to vss carries the cell's only current worth sizing: 0.6 mA with en high. Its lines are sized for 1.2 mA, twice that, as the ladder primitive's own wires are; the other nets carry the 50 uA reference or gate charge. The cut counts are those of the written GDS: `study/count_cuts.py build/gds/vco_bias.gds build/log/vco_bias.layout.log` counts the cuts inside each via field whose box the layout script prints to its log (tests/cuts.tcl). By hand, a 1.4 um square field holds 3 by 3 cuts of 0.19 um at 0.22 um spacing (3 take 1.01 um, 4 would take 1.42 um), the 9 of the table.

| Line | Current | Drawn | Carries |
|---|---|---|---|
| vddc, top and vss buses, Metal4 | 0.6 mA | 1.6 um | 1.6 mA |
| M5's source and drain risers, Metal3 | 0.6 mA | 1.6 um | 1.6 mA |
| Via2 from M5's tracks to the risers, Via3 to the buses | 0.6 mA | 9 and 9 cuts | 1.8 and 1.8 mA |
| M5's drain strips, Cont | 0.3 mA a strip | 14 cuts a strip | 2.1 mA |
| ladder top: Via1, Via2 and Via3 from its band to the top bus | 0.6 mA | 15, 15 and 9 cuts | 3, 3 and 1.8 mA |
| ladder lower end: Metal2 riser to the vss bus, Via1, Via2, Via3 | 0.6 mA | 1.6 um; 12, 9 and 9 cuts | 1.6 mA; 2.4, 1.8 and 1.8 mA |

vco_bias passes signoff's drc, lvs and pex and our own latch-up, wide-line and antenna checks, 2824.1 um2 with C2 at 33.5 um (2775 um2 at 32.5 um; `signoff run signoff/vco.toml` in CI, and `make check`). Its extraction is simulated within the extracted vco (doc/vco_design.md).

## vco_buffer

`layout/vco_buffer.tcl` draws the output buffer from the sizes in `xschem/vco_sizes.tcl`, mirror-image about its centre line, so that outp and outn see the same wiring. The left half holds C3 (tankp to bgn), R1 (bgn to bbias), M14 (drain outp, source bsp) and R3 (bsp to btail), below the tank's tankp bus; the right half is its image with C4, R2, M15 and R4 on tankn, bgp, outn and bsn. So outp leaves on the left, where its pad goes, and each coupling capacitor sits under its own tank bus. From the top down:

- The two 40 um coupling capacitors (mim), their top plates the tank ports on TopMetal1 and their bottom plates' tabs at the outer edges, dropping on Metal5 to the gate buses.
- The gate buses (bgn, bgp) and the output buses (outp, outn) on Metal4, the output buses running to the outer edges.
- The pair devices (device, 24 fingers of 5 um by 0.13 um, each in its own p ring), centred over their degeneration resistors. Three drain straps and the gate strap rise on Metal3 to their buses, and three source straps drop to the resistor's upper strip.
- R3 and R4 (rppd 40 um wide, 0.5 um long), each pad under a Via1 row and a Metal2 strip 3 um wide; the lower strips drop through Via2 and Via3 to the btail bus.
- The btail bus, and under it the 1:80 tail (mirror, fingers of 5 um by 0.3 um in three rows of 27 pairs, the reference pair in the middle row). Besides the mirror's own collectors at both ends of every row, six out straps rise across the three rows to the btail bus and four s straps drop to the vss bus, each joined to every row's track through Via2.
- The vss bus, and under it the bias row: M10 (20 um in four fingers, drain btref from the mirror's left reference collector) and M11 (2.4 um in two fingers), each in its own n ring, with their vddb, pgate, enb and btop buses under them.
- The divider R5 and R6 (rppd 0.5 um wide) down the left edge, from the bbias line, which joins R1, R2 and the divider's middle across the cell under the pair, to the vss bus and the btop bus. R1 and R2 hang from the gate buses at the outer edges.

The degeneration resistors are wider than the primitives' resistor tables allow (5 um), so vco_buffer's four resistors have their own table, `layout/resistors_buffer.txt`, and tests/bench.tcl holds it to the schematic's sizes. The pair rings tie to a short vss line above the pairs, which runs down the centre line on Metal3 to the tail's ring; the tail's ring ties to the vss bus.

| Port | Layer | Place | Net |
|---|---|---|---|
| tankp, tankn | TopMetal1 | top plates of C4 and C3 | tank nodes |
| outp, outn | Metal4 | outer ends of the output buses, left and right | buffer drains, to the pads |
| vss | Metal4 | left end of the vss bus | tail source, rings, divider |
| vddb | Metal4 | left end of the bias row's first bus | M10, M11 sources and n rings |
| pgate | Metal4 | left end of the second bus | M10 gate, from the core's reference |
| enb | Metal4 | left end of the third bus | M11 gate |

The buffer's current is the vco bench's buffer_current_ma, the mean drain current of both pads over the last 10 ns: at most 11.50 mA of any corner and sample (fast_cold sample 3; 9.38 mA typical, 7.32 mA slow_hot; `signoff sim signoff/vco.toml vco --schematic`). By the mirror ratios the tail carries 80 times 2.5 times the 50 uA reference, 10 mA; the 6 % shortfall at typical is the mirror's drain voltage difference. The lines are sized for 12 mA, 6 mA a side, at the densities of the section above. The cut counts are those of the written GDS, from `study/count_cuts.py build/gds/vco_buffer.gds build/log/vco_buffer.layout.log` on the right half; the left half is its mirror image.

| Line | Current | Drawn | Carries |
|---|---|---|---|
| Output buses, Metal4 | 6 mA | 6 um | 6 mA |
| Pair drain straps, Metal3, three a side | 2 mA each | 2 um | 2 mA |
| Via2 from a drain track to its strap, Via3 from the strap to the output bus | 2 mA | 12 and 48 cuts | 2.4 and 9.6 mA |
| Pair source straps, Metal3, three a side | 2 mA each | 2 um | 2 mA |
| Via2 from a source track to its strap, and from the strap to R3's upper strip | 2 mA | 12 and 20 cuts | 2.4 and 4 mA |
| R3's upper strip, Metal2, the current spreading along the 40 um pad | at most 2 mA beyond the outer strap | 3 um | 3 mA |
| Via1 on each of R3's pads | 6 mA | 97 cuts | 19.4 mA |
| R3's lower strip to the btail bus, Via2 and Via3 | 6 mA | 415 and 415 cuts | 83 mA |
| btail bus, Metal4 | 6 mA on each side of the centre line | 6 um | 6 mA |
| Tail out: six straps and two end collectors, Metal3 | 12 mA over eight | 2 um each | 2 mA each |
| Via2 from an out track to a strap, one for each row | a third of 1.5 mA | 12 cuts | 2.4 mA |
| Via3 from an out strap to the btail bus | 1.5 mA | 20 cuts | 4 mA |
| Tail s: four straps and two end collectors, Metal3 | 12 mA over six | 2 um each | 2 mA each |
| Via3 from an s strap to the vss bus | 2 mA | 48 cuts | 9.6 mA |
| vss bus, Metal4 | 6 mA toward each end | 6 um | 6 mA |

The vss bus is sized for 6 mA toward each end, so the top cell joins it at both ends. From one end alone it would carry 12 mA on 6 um. M10's 125 uA and the divider's 70 uA need no sizing.

### Coupling capacitors after extraction

Each coupling capacitor's bottom plate, on bgn or bgp, is Metal5 of 45.6 by 41.2 um: the 40 um MIM, the 0.6 um Metal5 around it and the tab. Magic's Metal5-to-substrate figures in the kit's extraction rules (7.136 aF/um2 and 27.527 aF/um of edge) give 1878.7 um2 times 7.136 aF, 13.41 fF, plus 173.6 um of edge times 27.527 aF, 4.78 fF, so 18.19 fF by hand. The kit's cap_cmim model holds only the plate capacitance (1.5 fF/um2, 2.4 pF here) and 55 mOhm in series; its cap_rfcmim model puts 18.15 fF of oxide under a 40 um square MIM with a 2 um feed (the expression cox_val), within 0.3 % of the hand figure. Signoff's extraction of prim_mim (a 32 um MIM alone, `signoff run signoff/vco.toml`, netlist of prim_mim) gives 12.81 fF from the bottom plate to substrate, against 12.81 fF by the same hand sum. In vco_buffer the extraction gives 23.09 fF from bgn to vss: the plate's 18.2 fF and 4.9 fF of the gate bus, the tab's drop, the gate strap and R1's lines. The top plates add 3.68 fF from each tank node to vss and 4.74 fF across each capacitor.

The tail mirror is folded by `beltank::mirror_fold` (three, four or two rows, the first that the primitive accepts) and strapped between its collectors on the row tracks that the mirror's plan gives. Its room is 41.74 by 21.085 um, which the design's mirror fills; a lower mirror hangs from the room's top with its left edge where the design's is, so that M10 under the left ref collector, the vss bus and the bias buses keep their places, and it may reach right as far as the btail bus does. The half-buffer-tail fault's mirror (400 um as 160 fingers of 2.5 um, the diode as four fingers of 2.5 um, two rows of 41 pairs, 60.78 by 9.39 um) is drawn so. For the design's mirror the GDS written is the same as before the change (KLayout's LayoutDiff).

vco_buffer passes signoff's drc, lvs and pex and our own latch-up, wide-line and antenna checks, 10328 um2 (`signoff run` on a configuration that lists vco_buffer alone, and `make check`).

## The top cell

`layout/vco.tcl` draws the vco. The tank is drawn from its plan into the vco cell itself, so that the spiral and the resistors are children of the vco: our extraction (`extract/spiral_cell.tcl`) replaces only spirals that are children of the extracted cell, and Magic's in-place flattening of a placed prim_tank flattens the spiral too. From the top: the spiral, the varactor array and the fixed capacitor; vco_pair on the centre line where the tank buses end; vco_buffer under it, its coupling capacitors under the two buses; vco_bias left of the pair, upside down, so that its ladder faces the tank's taps; the two analog_pad cells at the bottom edge, outp on the left and outn, mirrored, on the right.

- The tank buses run on down over the pair on TopMetal2 to the buffer's top plates, where TopVia2 fields take them. The pair's tankp and tankn bars rise to them through Via4, TopVia1 and TopVia2 stacks, the left bus the left bar's end and the right bus the right's.
- The centre tap runs from the pair's Metal5 riser up the tank's centre lane on TopMetal2 to the spiral's ct lead, 5.1 um from each bus (TM2.bR asks 5 um beside lines wider than 2.5 um).
- The four taps leave their Metal3 lines across the lane on short Metal3 stubs, clear of the tune lines on Metal4 at the same heights, and run down the lane on Metal5 within 3.5 um of the centre line. Under the tank they turn left on Metal4, and Metal5 risers and Via1 to Via4 stacks drop them onto the ladder's bands. Tune leaves the spine's lower end on Metal5 and runs out to the right.
- pgate runs on Metal4 from the bias cell's bus to the pair's reference collector, and with enb on Metal5 down the left edge to the buffer's buses. en and iref are ports at the bias cell's buses. vddc joins the pair's vddc bar and the bias cell's bus on Metal3.
- vss leaves the pair at both edges on Metal4 and runs down beside the buffer to its vss bus, and on out to both outer edges and down to the pads' vss rails. The bias cell's vss bus joins it on Metal5 past the bias cell's other buses, and the tank's right vss spine on Metal2. vddb runs down the centre from the buffer's vddb bus to the pads' inner rails.
- outp and outn leave the buffer's output buses through stacks to TopMetal2 and run down onto the pads.

| Port | Layer | Place | Net |
|---|---|---|---|
| vddc | Metal3 | left end of the vddc line, left of the bias cell | core supply |
| vddb | Metal4 | bottom of the centre line, between the pads | buffer bias and pad supply |
| vss | Metal4 | bottom of the left outer vss line | ground and substrate |
| tune | Metal5 | right end of the tune line, under the tank | varactor control |
| en, iref | Metal4 | left ends of the bias cell's buses | enable, reference current |
| outp, outn | TopMetal2 | the output lines where they reach the pads | the pads |

The lines that carry DC, sized at the densities of the section above; TopMetal2 carries 16 mA/um and TopVia1 1.4 mA a cut, TopVia2 10 mA a cut at 105 C (process specification section 2.15), and we take half of each for 125 C. The widths and cut counts are those of the written GDS (`study/count_cuts.py build/gds/vco.gds build/log/vco.layout.log`).

| Line | Current | Drawn | Carries |
|---|---|---|---|
| ct, TopMetal2 | 3.7 mA | 2 um | 16 mA |
| ct, TopVia1 and TopVia2 from the pair's riser | 3.7 mA | 12 and 2 cuts | 8.4 and 10 mA |
| vddc, Metal3 | 4.3 mA (tail and ladder) | 4.5 um | 4.5 mA |
| vss from the pair's exits down to the buffer's vss bus, Metal4, each side | 3.7 mA | 4 um | 4 mA |
| vss from the buffer's vss bus to the outer edges and down, Metal4, each side | 7.6 mA (half of 15.2 mA) | 8 um | 8 mA |
| outp and outn, TopMetal2 | 6 mA each | 6.1 um | 49 mA |

The vss port carries the vco's whole 15.2 mA (the core's 3.7 mA and the buffer's 11.5 mA) only if vss is taken at both outer lines, 7.6 mA each; the left line alone would carry twice its rating. The top cell passes signoff's drc, lvs (through the kit's KLayout deck, because of the spiral) and pex on our extraction (`make extract`) and our own latch-up, wide-line and antenna checks, 204340 um2 with the trimmed capacitors (204650 um2 before; `signoff run signoff/vco.toml` in CI, and `make check`).

signoff/vco.toml names that extraction (`extracted = "build/extracted/vco.spice"`), so signoff's drc, lvs and pex check the drawn vco and its benches and rows run on our extraction. The two faults halve a tail in `xschem/vco_sizes.tcl`, so they reach the layout through vco_pair's and vco_buffer's scripts, and their [[fault]] entries rebuild the schematic and the extracted vco (`make schematic build/extracted/vco.spice`). Each halved layout, built in a patched copy, passes signoff's lvs against its halved schematic (`signoff run` on a configuration that lists the vco alone, `--only lvs`, before the trims of doc/vco_design.md).

The subcells without a spiral are extracted the same way (`make extract`, with Magic's finger rows folded into one device each), and `make vco-extracted-cells` runs the vco bench on the vco schematic whose tank and subcells are those extractions; the top cell's own wiring is still the schematic's there.
