# Layout primitives

The primitives are procs of the Tcl package `beltank` in `lib/beltank/`, loaded in Magic with the kit's `ihp-sg13g2.magicrc`. Each takes a cell name and a dict of parameters, checks every parameter before it draws, paints one cell with its ports labelled on metal, and returns the size and port rectangles in um. Each also has a `_plan` form that returns the same geometry in nm without Magic, which the unit tests use.

```tcl
lappend auto_path [file join [pwd] lib]
package require beltank
beltank::xpair prim_xpair_n {type n w 10 l 0.13 fingers 8 dummies 2}
gds write build/gds/prim_xpair_n.gds
```

A refused parameter raises an error with the code `BELTANK PARAM primitive key`, and the message names the primitive and the parameter (for example `xpair: w = 0.145 um is below 0.15 um, the kit's minimum`). No cell is created in that case.

## Finger rows

xpair and mirror draw one row of fingers on a shared diffusion. Fingers come in pairs around a shared drain, so sources sit at every pair boundary and at both ends. Three Metal2 tracks run along the row over the diffusion, with the sources in the middle. Gate bars with poly contacts sit above the diffusion (and below it for the second device of a pair), joined by Metal1 straps that reach their drain track through Via1 at both ends of the row. Dummy fingers at each end have their gates, sources and drains on the source net, so they are off.

Lengths are in um on the 5 nm grid. Widths above 0.39 um on Metal2 get the 0.24 um wide-line spacing.

| Parameter | Meaning | Range |
|---|---|---|
| type | n (sg13_lv_nmos) or p (sg13_lv_pmos) | n, p |
| w | width of one finger | 1.02 to 20 um (the kit allows 0.15 um, the three tracks need 1.02 um) |
| l | gate length | 0.13 to 10 um |
| dummies | dummy fingers at each end | 1 to 4, default 2 |
| ring | draw the guard ring | 0 or 1, default 1 |
| ring_width | width of the ring | 0.3 to 2 um, default 0.5 um |

With `ring 1` an NMOS row gets a p ring (substrate ties) and a PMOS row an n ring (well ties in NWell), 0.5 um clear of the row, and the ring is the `bulk` port. With `ring 0` there is no `bulk` port, and the caller must tie the substrate or well.

### xpair

Two devices A and B, cross-coupled: A drains to `d1` and is gated by `d2`, B the other way round. `fingers` is the number of fingers of each device, a multiple of 4 from 4 to 64, and the pairs of fingers go in ABBA groups, so both devices share a centroid. Ports: `d1`, `d2`, `s`, `bulk`.

### mirror

A diode-connected reference R and an output O. `fingers` is the reference's finger count (even, 2 to 16), and the output has `ratio` times as many (`ratio` a whole number from 1 to 100). The pairs are spread so that the row reads the same from both ends. That needs an even number of reference pairs or an even ratio, and other combinations are refused. Ports: `ref` (gate and reference drain), `out`, `s`, `bulk`.

`rows` (1 to 4, default 1) folds a long mirror into rows stacked inside the one ring. Every row holds the same number of pairs with dummies at both ends, the reference pairs sit in the middle row or are shared by the two middle rows, and each row reads the same from both ends, so the reference keeps the output's centroid. Counts that do not split so are refused. Each row's three tracks end at both ends in Metal3 collectors (0.5 um for ref, 2 um for s and out) joined to them through Via2, so each row's current leaves it at both ends, and the ports sit on the left collectors. With `rows 1` the mirror is the single row above, without collectors.

A mirror in rows also returns `tracks`, each net's Metal2 track in every row as a span in y, bottom row first, so that a cell can strap the rows between the collectors (vco_buffer does). `beltank::mirror_fold PARAMS CHOICES` plans the mirror in the first row count of `CHOICES` (each 2 to 4) that folds it as above and refuses the mirror when none does; the vco's cells take their tails with choices `{3 4 2}`, so that the design's tails fold into three rows and the faults' halved tails into four (vco_pair) or two (vco_buffer).

`beltank::finger_size SIZE` turns a schematic's size (`{w 120u l 0.13u ng 12}`) into the finger width, length and finger count in um that the finger-row primitives take, so that the vco's cells and tg_mux draw the sizes of their schematics; a size without its unit or its finger count is refused.

## guard_ring

A closed ring of substrate ties (`type p`, p+ diffusion) or well ties (`type n`, n+ diffusion in NWell that reaches 0.24 um beyond the ring) around `box {x0 y0 x1 y1}` in um, with a contact ring 0.07 um inside both edges and Metal1 over the whole ring. `width` defaults to 0.5 um and lies from 0.3 to 2 um. The port is `bulk` on Metal1.

## spiral

The kit's inductor3 PCell, which KLayout writes to `build/spiral/NAME.gds` from `layout/spirals.txt`, placed at the origin with a labelled stub on each lead and a p ring around its outline. Parameters: `gds` (the PCell's file), `turns`, `w`, `s` and `d` as in the table, `nets` (the label of each of `la`, `lb` and `lc`), `lead` (stub length, 5 um), `ring` (1), `ring_gap` (5 um) and `ring_width` (1 um). The ring is the `vss` port. The geometry limits, the model and the extraction are in `doc/spiral.md`.

## device

One MOS device in a finger row, with dummy fingers at each end and a guard ring of its own, for the bias cell's switches and inverter. The row is the one xpair and mirror use, holding a single device. Each pair of fingers shares a drain, the gates reach the top track, the sources take the middle track and the drains the bottom one. The ring is always drawn, because a row without a tie fails the kit's latch-up rules (LU.a, LU.b), so `ring 0` is refused.

| Parameter | Meaning | Range |
|---|---|---|
| type | n (sg13_lv_nmos) or p (sg13_lv_pmos) | n, p |
| w | width of one finger | 1.02 to 20 um |
| l | gate length | 0.13 to 10 um |
| fingers | fingers of the device | even, 2 to 64 |
| dummies | dummy fingers at each end | 1 to 4, default 2 |
| ring | draw the guard ring | 1 only, default 1 |
| ring_width | width of the ring | 0.3 to 2 um, default 0.5 um |

| Port | Layer | Place |
|---|---|---|
| g | Metal2 | top track, left end |
| s | Metal2 | middle track, left end |
| d | Metal2 | bottom track, left end |
| bulk | Metal1 | bottom side of the ring, centred |

## ladder

A series chain of the kit's rppd, for the gate-bias ladder of the vco's bias cell. The resistors stand side by side in the PCell's orientation, with their bodies bottom-aligned, in the order of `chain` from the left. Neighbours are joined at their upper and lower ends in turn. The first resistor's lower end runs on Metal1 into the lower side of a p ring (substrate ties), because each rppd's body is the substrate. The bottom net's label sits where that wire meets the ring, and every other node is labelled on its own wire. The PCells are read and placed as in varactor_array, from `build/pcell/NAME.gds` for the lines of `layout/resistors.txt`. An optional third argument names their folder, and a resistor without its PCell is refused before anything is drawn.

Every wire is sized for 1.2 mA, twice the ladder's 0.6 mA, at half the limits of the process specification's section 2.15 (given for 11 years at 105 C), which we take for 125 C. Metal1 at 0.5 mA/um then needs 2.4 um, so every wire and every port is Metal1 at least 2.4 um wide. The current path holds no contact or via of our own; a connection made onto a port with Via1 needs six of them at 0.2 mA each. The rppd itself is rated at 1.2 mA/um (section 2.8), so at half that rating 1.2 mA needs 2 um, and narrower resistors are refused. The PCell joins each end through a single contact bar, which we count as part of the rppd's rating.

| Parameter | Meaning | Range |
|---|---|---|
| resistors | w and l of each rppd by name, as `beltank::resistor_table` reads them | w 2 to 5 um, l 0.5 to 50 um, for the resistors in chain |
| chain | resistor names from the bottom of the chain | 1 to 8 names, repeats allowed |
| nets | node names from the bottom, one more than the resistors | distinct plain names |
| ring_width | width of the p ring | 0.3 to 2 um, default 0.5 um |

| Port | Layer | Place |
|---|---|---|
| first of nets | Metal1 | the ring's lower side, where the first resistor's lower end joins it |
| inner nodes | Metal1 | the wire over the two joined ends, upper ends for odd nodes and lower ends for even ones |
| last of nets | Metal1 | the last resistor's free end, at the top for an odd count and at the bottom for an even one |

## mim

One square cap_cmim, drawn from Magic's layers as in the varactor array's segments. Metal5 reaches 0.6 um beyond the MIM (MIM.c), the Vmim field lies 0.36 um inside it (MIM.d), and TopMetal1 over the MIM is the top plate. The bottom plate runs on 5 um to the right of the MIM as a tab with no TopMetal1, and the tab's outer 3 um is the bottom port. That port starts 2 um from the MIM, so TopMetal1 on a TopVia1 there keeps the 1.64 um TopMetal1 space (TM1.b) from the top plate, and a Via4 from Metal4 stays clear of the MIM. The cell holds no gate, so the antenna rules find nothing in it. The top plate brings side squared of TopMetal1 to any gate it joins, and Ant.b allows 200 times the gate's area, so a 32 um plate needs 5.12 um2 of gate or a diode. In the schematic the top plate is the cap_cmim's first pin. A caller places the cell as an instance, because shapes painted over its labelled plate in the same cell shrink its port.

| Parameter | Meaning | Range |
|---|---|---|
| side | side of the square MIM | 5 to 75 um, required (75 um is the kit's largest single MIM) |

| Port | Layer | Place |
|---|---|---|
| top | TopMetal1 | the whole top plate |
| bottom | Metal5 | outer 3 um of the tab right of the MIM, full height |

## varactor_array

Two mirrored banks of sg13_lv_nmos varactors in inversion mode, for the tank. The p side is on the left and the n side is its mirror image about the centre of the cell. Each side holds one to four segments, stacked from the bottom. A segment is one finger row with drain and source on `tune`, a square cap_cmim that couples its gate to the side's tank bus, and an rppd from the gate to the segment's tap. The gate goes to the MIM's top plate (TopMetal1) through a via stack beside the row, and the bottom plate (Metal5) rises through a tab above the MIM to the tank bus, so that the bottom plate's capacitance to the substrate loads the tank and not the gate. The gate nets are labelled gp0 to gp3 and gn0 to gn3 on Metal2, without being ports, so that they keep their names in an extraction. Every row has a p ring of its own, joined to a Metal1 spine at the outer edge of its side, and the two spines meet in a Metal1 bar under the array. A 6 um lane on the centre line carries the tune spine on Metal4, and each tap runs on Metal3 across the lane to the resistors of both sides. The tank buses run the full height of the cell on TopMetal2.

The rppd resistors are the kit's PCell. `layout/pcell.py` writes each resistor of `layout/resistors.txt` (name, w and l in um) with KLayout to `build/pcell/NAME.gds`, and the primitive reads that file into Magic as readonly GDS and places it. Magic's own rppd leaves out EXTBlock (111/0), so it is not used. The MIM, its Vmim field and both plates are drawn from Magic's layers. An optional third argument names the folder of the PCells (`build/pcell` by default), and a resistor without its PCell is refused before anything is drawn.

```tcl
set resistors [beltank::resistor_table layout/resistors.txt]
beltank::varactor_array prim_varactor_array_2 [list resistors $resistors finger 2.0 l 0.4 \
    segments {{32 20 rb_small} {16 12 rb_large}}]
```

| Parameter | Meaning | Range |
|---|---|---|
| segments | one `{fingers cap resistor}` for each segment, from the bottom | 1 to 4 segments |
| fingers | fingers of a segment's device on each side | even, 2 to 200 |
| cap | side of a segment's MIM | 5 to 75 um (75 um is the kit's largest single MIM) |
| resistor | a segment's rppd | a name in resistors |
| resistors | w and l of each rppd by name, as `beltank::resistor_table` reads them | w 0.5 to 5 um, l 0.5 to 50 um |
| finger | width of one finger | 1.02 to 10 um, default 2.5 um |
| l | gate length | 0.13 to 10 um, default 0.5 um |
| dummies | dummy fingers at each end of a row | 1 to 4, default 1 |
| ring_width | width of each row's ring | 0.3 to 2 um, default 0.5 um |

Each gate's Metal2 track runs on beyond its row to the upper pad of its rppd. Where the track is so wide (fingers of about 3.6 um or more with a short resistor) that it would come within 0.24 um of the resistor's lower pad, it narrows to the 0.6 um via pad beyond the row, so both ends of the resistor stay apart.

A segment whose gate would carry more than 180 times its own area of TopMetal1 (the MIM's top plate and the via stack's TopMetal1) is refused, because the kit's antenna rule (Ant.b) allows 200 for all metals together and no diode guards the gate.

A side's tank bus is as wide as the smallest capacitor and at most 28 um, because TopMetal2 wider than 30 um needs slits, which the primitive does not draw.

| Port | Layer | Place |
|---|---|---|
| tankp | TopMetal2 | top of the left bus |
| tankn | TopMetal2 | top of the right bus |
| tune | Metal4 | bottom of the centre spine |
| tap0 to tap3 | Metal3 | on the centre line, one per segment from the bottom |
| vss | Metal1 | bottom of the left spine |

Only the left spine carries the vss label.

## tank

The VCO's tank in one cell: the spiral with the varactor array centred 3 um below its ring, and the fixed capacitor 3 um below the array. The array's tank buses rise on TopMetal2 to the spiral's leads, with a TopVia2 field on each lead, and its vss spines rise to the spiral's ring. The fixed capacitor sits left of the centre lane, its top plate under the tankp bus; its bottom plate's Metal5 runs on under the MIM into a TopVia1 field and a TopMetal1 bridge that crosses the lane to a TopVia2 field under the tankn bus. So the lane holds no Metal5 or TopMetal2 below the array, and a cell that places the tank can run its tap, tune and centre-tap lines down the lane. Both tank buses end at the bridge's lower edge, the bottom of the cell, where the vco's pair takes them. `beltank::tank` takes `spiral` (a line of the spiral table with its `gds`), `fixed` (the fixed capacitor's side, 5 to 75 um) and the varactor array's parameters, and draws any fixed capacitor of the range, the MIM's inner edge always under the tankp bus. Tanks with 5 um and 75 um fixed capacitors passed signoff's drc, lvs and pex on our extraction in a scratch run when the capacitor moved off the lane; neither is a sample cell. Ports: tankp, tankn and ct on the spiral's leads, tune and the taps as in the array, vss on the spiral's ring. `make extract` writes our own netlist of the cell, as for the spirals (`doc/spiral.md`).

## rf_pad and analog_pad

The shielded pad and the pad cell with its two diodes, both in `lib/beltank/pad.tcl`. Their parameters, ports and figures are in `doc/analog_pad.md`.

## Sample cells

Every sample cell is in `signoff/vco.toml` and passes signoff's drc, lvs and pex, except that signoff's lvs refuses the three bare pads, which hold no device (a 'tool:' row in `signoff/pending` each, with our own check in `tests/magic.tcl`). The third varactor array and the third and fourth pads sit at the edges of the documented ranges where earlier versions of the primitives drew cells that failed.

| Cell | Primitive and parameters | Use |
|---|---|---|
| prim_xpair_n | xpair n, w 10, l 0.13, 8 fingers, 2 dummies, p ring 0.5 um | core pair, 80 um each side |
| prim_xpair_p | xpair p, w 5, l 0.2, 4 fingers, 1 dummy, n ring 0.8 um | second point |
| prim_mirror_p | mirror p, w 4, l 0.5, reference 2 fingers, ratio 56, 2 dummies, n ring 0.5 um | core tail, 8 um to 448 um |
| prim_mirror_n | mirror n, w 2, l 1, reference 4 fingers, ratio 3, 1 dummy, p ring 0.5 um | second point |
| prim_mirror_rows | mirror p, w 4, l 0.5, reference 2 fingers, ratio 50, 2 dummies, 3 rows | the vco's tail, 8 um to 400 um, 672.42 um2 |
| prim_mirror_rows_2 | mirror n, w 2, l 1, reference 4 fingers, ratio 6, 1 dummy, 2 rows, ring 2 um | second point, the reference shared by two rows, 314.19 um2 |
| prim_device_p | device p, w 5, l 0.13, 4 fingers, 2 dummies, n ring 0.5 um | the bias cell's ladder switch, 20 um, 56.081 um2 |
| prim_device_n | device n, w 2, l 0.13, 2 fingers, 1 dummy, p ring 0.5 um | the enable switch, 4 um, 20.922 um2 |
| prim_ladder | ladder, rl0 to rl4 (2 um wide, 6.76, 1.11, 0.955, 0.965 and 3.3 um long), nets vss tap0 tap1 tap2 tap3 top, ring 0.5 um | the vco bias cell's gate-bias ladder, 228.46 um2 |
| prim_ladder_2 | ladder, rl_long (5 by 50 um), rl_short (2 by 0.5 um) and rl_mid (3.5 by 12 um), nets vss tap0 tap1 top, ring 2 um | second point, narrowest and widest, shortest and longest rppd, 1079.8 um2 |
| prim_mim | mim, side 32 | the bias cell's C2, 1248.3 um2 |
| prim_mim_2 | mim, side 5 | second point, smallest MIM, 65.72 um2 |
| prim_spiral_2n9 | spiral, 4 turns, w 5, s 2.1, d 90, p ring 1 um | 2.9 nH, low end of the tank study's range |
| prim_spiral_5n3 | spiral, 4 turns, w 8, s 2.1, d 160, p ring 1 um | 5.3 nH, high end |
| prim_varactor_array | varactor_array, finger 2.5, l 0.5, 1 dummy, segments of 68, 24, 24 and 68 fingers on 40, 23, 23 and 40 um MIMs with rb_large, rb_small, rb_small and rb_large | the tank study's banks (170 and 60 um varactors), 26546 um2 |
| prim_varactor_array_2 | varactor_array, finger 2.0, l 0.4, 1 dummy, segments of 32 and 16 fingers on 20 and 12 um MIMs with rb_small and rb_large | second point, 4438.2 um2 |
| prim_varactor_array_3 | varactor_array, finger 10, l 0.5, 4 dummies, ring 2 um, segments of 2 and 8 fingers on 5 and 75 um MIMs with rb_short (0.5 by 0.5 um) and rb_long (5 by 50 um) | third point, widest finger with the shortest and the largest rppd, 29609 um2 |
| prim_tank | tank: spiral_4n1, the prim_varactor_array segments and the vco's fixed capacitor (`fixed` in `xschem/vco_sizes.tcl`, 24.3 um); signed off on our own extraction | the vco's tank, 132360 um2 (`doc/vco_design.md`) |
| prim_rf_pad | rf_pad pad60, exit at the bottom, shield pitch 2 um | the vco's output pad, 4680 um2 |
| prim_rf_pad_2 | rf_pad pad80, exit to the right, shield pitch 1 um | second point, 7840 um2 |
| prim_rf_pad_3 | rf_pad pad34 (34.2 um), a 30 um exit of 7 um to the left, 10 um strips on 0.3 um slots, no inset | third point, smallest pad, widest exit and strips, 1648.4 um2 |
| analog_pad | rf_pad pad60 with 40 um by 1.1 um dantenna and dpantenna | the pad cell, 7679.3 um2 (`doc/analog_pad.md`) |
| prim_analog_pad_2 | analog_pad on pad34 with an 8 um square exit, 40 by 10 um dantenna, 0.48 by 10 um dpantenna, gap and ring 0.3 um | second point, 4148.1 um2 |

The areas of the varactor arrays, the tank and the pads are from `signoff run signoff/vco.toml --only drc,lvs,pex`. The guard ring is proved inside these cells at both types and at widths of 0.5 and 0.8 um. A ring alone holds no device, so it has no sample cell of its own.

## Core sizes

These sample sizes were our first core sizes. The tank study later moved the pair to 120 um and the tail to 1:50 (`doc/vco_design.md`). The figures below come from `study/core_sizing.sp` (`make study`) at slow_hot (ss, 125 C, 1.08 V, reference 45 uA).

| Quantity | Value |
|---|---|
| Tail current (1:56 from 45 uA) | 2.49 mA at 0.54 V source-drain, 2.41 mA at 0.35 V, 2.28 mA at 0.25 V |
| Pair Vgs at 1.26 mA per side | 0.543 V |
| Pair gm, gds at 1.26 mA per side | 13.2 mS, 0.80 mS |

The ideal mirror gives 56 times 45 uA, or 2.52 mA, within 1.2 % of the simulated 2.49 mA. At typical the tail gives 2.8 mA, and with the reference the core draws about 2.85 mA against the 4 mA row. By hand from our first tank figures, a 4 nH spiral at Q = 7 gives about 140 ohm per side at 1.72 GHz, so the small-signal loop gain at slow_hot is about 13.2 mS times 126 ohm (140 ohm in parallel with 1/gds), or 1.7, before varactor and buffer loss. The tank study raised this margin with more tail current and a wider pair.
