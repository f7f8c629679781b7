# Analog pad

analog_pad is the pad that each VCO output drives: a 60 um square pad on TopMetal2 with a patterned ground shield under it, a dantenna from the pad to vss and a dpantenna from vdd to the pad, each a 40 um by 1.1 um stripe in its own guard ring. The pad's exit leaves the bottom side on TopMetal2 and ends in the pad port, where the vco's buffer drain will arrive. After extraction the pad adds 88.5 fF at most to its node at 1.85 GHz as the kit's diode models give it, against the 200 fF of the pad_capacitance row, and 144.7 fF with the diodes counted by their junctions alone, against our own limit of 150 fF.

| Port | Layer | Meaning |
|---|---|---|
| pad | TopMetal2 | end of the pad's exit, to the buffer drain |
| vdd | Metal3 | rail under the n ring of the dpantenna, its cathode |
| vss | Metal3 | rail under the p ring of the dantenna, which also ties the shield |

## Pad stack and shield

The pad itself is the kit's bondpad PCell (library SG13_dev), square and on TopMetal2 only (stack off), which `layout/pcell.py` writes from `layout/pads.txt` to `build/pad/NAME.gds`. The PCell draws the dfpad marker over the whole pad and the passivation opening 2.1 um inside it (Pas.c). It reads its passivation enclosure only for a probe pad, so the opening of a bond pad is always 2.1 um inside, and the table holds only the side. The kit's recommended width (Pad.aR) is measured on the opening, so the smallest pad is 34.2 um. `beltank::rf_pad` reads it into Magic as readonly GDS, as for the spiral, and draws the rest from Magic's layers.

The shield is a comb of Metal1 strips, 1.5 um wide on a 2 um pitch, joined by one bar at the side opposite the exit. A comb holds no closed loop, so the pad's field drives no eddy current around it. The shield stays 1 um inside the pad's footprint, because the kit's recommended exit rule (Pad.fR) asks any metal that leaves the dfpad region to run on for 7 um, and one Metal1 exit of 8 um carries vss out. In analog_pad the first strip runs down past the pad's exit to the dantenna's ring instead.

| Parameter of rf_pad | Meaning | Range |
|---|---|---|
| gds, size | the pad's PCell and its side | 34.2 to 150 um, on 0.01 um |
| exit_width | width of the TopMetal2 exit | 2 to 30 um, default 10 um (wider TopMetal2 needs slits, Slt.c) |
| exit_length | length of the exit | 7 to 100 um, default 10 um |
| exit_side | side of the exit | bottom, top, left or right |
| shield | metal1 or none | |
| pitch, slot | the shield's strip pitch and the slot between strips | slot at least 0.3 um, strips 0.16 to 10 um (wider strips need 0.6 um slots, M1.f) |
| inset | shield inside the footprint | 0 um or more, default 1 um, with room for one strip and the bar |
| vss_exit | length of the vss exit | 7 to 100 um, default 8 um |

Sizes whose halves would leave the 5 nm grid are refused.

## Diodes

Each diode is one stripe drawn from Magic's diode layers, with contacts over the whole stripe and 0.05 um of Metal1 beyond it (M1.c1). The dantenna sits in a p ring on vss, the dpantenna in NWell with an n ring on vdd, side by side below the end of the exit. The tops of the rings sit 4 um below the end of the exit, whatever the diodes' size, so even on the shortest exit that the via stack allows (8 um) they stay 14.1 um from the passivation opening, beyond the 11.2 um that the kit recommends between the opening and any Activ (Pad.d1R).

The pad comes down at the end of the exit through an 8 um square via stack (TopVia2, TopMetal1, TopVia1) to a plate on Metal5 and Metal4, which spans both diodes and meets the Metal4 over each of them along its whole top edge, and each diode's Metal1 rises to that Metal4 through fields of Via1, Via2 and Via3 over its whole length, with Metal2 and Metal3 over the stripe. Under each ring a rail of Metal1, Metal2 and Metal3, 3 um tall and as wide as the ring, is joined to the ring's bottom side through fields of Via1 and Via2, and carries the vss or vdd port. The level above joins each rail along its lower edge. The Metal1 wire from the shield runs down the first strip and meets the p ring at its top left corner, inside the ring's own edges.

| Parameter of analog_pad | Meaning | Range |
|---|---|---|
| pad | rf_pad parameters | exit at the bottom, at least 8 um wide and long, and a Metal1 shield, which the cell ties to the p ring |
| dantenna, dpantenna | w (across) and l (up) of each diode | w 0.48 to 40 um, l 0.48 to 10 um, on 0.01 um; default 40 um by 1.1 um |
| gap | Metal1 of a diode to its ring | 0.3 to 2 um, default 0.6 um |
| ring_width | width of both rings | 0.3 to 2 um, default 0.5 um |

A diode that is wider than 9.9 um on both sides has Metal1 wider than 10 um, which needs 0.6 um of space (M1.f), so its ring keeps at least that much whatever the gap. The limits on l, the gap and the ring keep the Metal4 and Metal5 plate under 30 um tall, beyond which the kit asks for slits (Slt.c). signoff's lvs extracts both diodes with Magic from the GDS, with their terminals where the schematic has them (dantenna anode on vss and cathode on pad, dpantenna anode on pad and cathode on vdd), so the cell needs no extraction of ours.

### Size and shape

The kit's diode models give each diode a series resistance of rs divided by its area, so at 1.85 GHz omega R C is about 2.4 for the dantenna's area part at any size, and the pad bench sees only a fraction of the junction (finding 22 of the design review). The diodes are therefore sized on the junction alone: the bench repeats every level with the series resistance of the six diode models set to 0 (`altermod`), and prints that figure (added_cap_junction_ff) beside the row's figure as modelled (added_cap_ff). We let the diodes grow until the junction figure came to 150 fF or less at every corner and level.

The current that a diode carries in an ESD event goes mostly by the edge of its junction, and its capacitance mostly by the area, so each diode is a long, narrow stripe: 40 um across, the widest that the primitive draws, and 1.1 um up, the tallest on the 0.1 um steps that we tried (`signoff sim signoff/vco.toml pad`) that stays within 150 fF. 1.2 um gave 151.2 fF at slow_hot. Each diode then has 44 um2 of area and 82.2 um of perimeter.

### ESD estimate

The kit on this machine documents no current or HBM capability for dantenna or dpantenna: the layout rules (section 6.8) refer to ESD documents that are not in the kit here, and only the separate diodevdd and diodevss cells name an HBM level. As an estimate only, by the same method as before: the kit's diodevdd_2kv and diodevss_2kv, named for 2 kV HBM, have 35 um2 of area and 58.08 um of perimeter in `sg13g2_esd.lib` (the 4 kV cells twice both), and the current that a diode carries scales roughly with its perimeter. Our diodes have 82.2 um each, 1.42 times as much, which suggests some 2.8 kV HBM for a discharge that the diodes carry. The diode models cover reverse bias only, so no simulation supports this, and nothing here is tested for ESD.

A positive zap from the pad to vss has no low-voltage path. It would go through the dpantenna into vddb and from there to vss only through whatever breaks down, because this release builds no clamp between vddb and vss. The estimate above holds only for discharges to the rail that a diode conducts into, and `signoff/pending` lists the missing clamp.

### Lines

A 2 kV HBM discharge peaks at about 1.33 A (2 kV over 1.5 kohm) and decays in about 150 ns. The kit gives only limits for direct current (the process specification, section 2.15: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 and 16 mA/um on TopMetal1 and TopMetal2, 0.3 mA a contact, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2, for 11 years at 105 C). For the pulse we assume 25 times those limits, our own assumption, which no kit document or test here supports. At 1.33 A, with the cuts counted in the written GDS:

| Part of the path | Drawn | Carries at 25 times the DC limit |
|---|---|---|
| Exit, TopMetal2 | 10 um wide | 4.0 A |
| TopVia2 and TopVia1 fields | 7 um square each | 9 cuts, 2.25 A; 64 cuts, 2.24 A |
| TopMetal1 pad | 8 um | 3.0 A |
| Metal5 and Metal4 plate, where the current turns toward a diode | 13.1 um tall, and 14.3 um on Metal4 with the Metal4 over the diode | 1.37 A |
| Via3, Via2 and Via1 fields over each diode | 39.7 um by 0.8 um | 194 cuts each, 1.94 A |
| Diode contacts | 39.86 um by 0.96 um | three rows, about 350 contacts, 2.6 A |
| Via1 and Via2 fields from a ring to its rail | 42 um by 2.6 um | 522 cuts each, 5.2 A |
| Rail, Metal1 to Metal3, toward the level above | 42.4 um wide | 5.3 A on Metal1 alone |

The rings themselves are not sized. About half of a diode's current crosses the substrate to the top side of its ring, and the ring's Metal1 (0.5 um) carries it round to the rail at the bottom, which at 25 mA/um carries about 25 mA. `signoff/pending` lists this with the estimate.

## Added capacitance

signoff runs `tclsh bench/pad.tcl` as [[bench]] pad on the extracted netlist of analog_pad. The bench holds vdd at the corner's supply, drives the pad with a voltage source at 0 V, VDD/2 and VDD in turn with an AC signal at 1.85 GHz, and takes C = -Im(I)/(2 pi f), first with the kit's diode models as they are and then with their series resistance set to 0. It refuses a netlist without a dantenna or dpantenna. `signoff sim signoff/vco.toml pad`:

| Corner | 0 V | VDD/2 | VDD | added_cap_ff | Junctions alone at 0 V, VDD/2, VDD | added_cap_junction_ff |
|---|---|---|---|---|---|---|
| typical | 87.64 fF | 88.18 fF | 87.94 fF | 88.18 fF | 138.9, 135.4, 138.7 fF | 138.9 fF |
| slow_hot | 87.16 fF | 87.73 fF | 87.28 fF | 87.73 fF | 144.2, 139.6, 144.7 fF | 144.7 fF |
| fast_cold | 87.97 fF | 88.53 fF | 88.41 fF | 88.53 fF | 134.7, 131.6, 134.4 fF | 134.7 fF |

By hand, for comparison at typical and 0 V:

- Metal: Magic's extraction finds 55.0 fF from pad to vss and 12.5 fF from pad to vdd, 67.5 fF together. The pad over the shield accounts for about 24 fF of it (as for the first 3 um diodes), and the rest is the Metal4 and Metal5 plate and the stripes' via stacks over the rings and the substrate.
- Pad to shield, as a parallel plate: TopMetal2 sits 9.77 um above the top of Metal1 (the process specification, section 2.16: three 0.54 um dielectrics, three 0.49 um metals, 0.85, 2.0 and 2.8 um to TopMetal2, relative permittivity 4.1), which gives 3.72 aF/um2. The strips cover 1.5/2.0 of the 58 um by 58 um inside the inset, 2523 um2, so 9.4 fF, and Magic adds the fringe of the strips and the exit.
- Junctions, from the models in `diodes.lib` (area 44 and perimeter 82.2 in the model's units): the dantenna at 0 V holds 41.2 fF of area and 1.50 fF of edge, 42.7 fF; the dpantenna at 1.2 V of reverse bias holds 36.3 fF times (1 + 1.2 / 0.663)^-0.317 = 26.2 fF of area and 3.01 fF times 0.835 = 2.51 fF of edge, 28.7 fF. With the metal that is 138.9 fF, as the bench gives.
- As modelled: each part is seen as C / (1 + (omega R C)^2) with R = rs / area. The dantenna's area part has 4984 ohm and omega R C = 2.39, so 6.15 fF, and its edge 1.33 fF; the dpantenna's area part has 3927 ohm and 1.19, so 10.78 fF, and its edge 1.91 fF. With the metal that is 87.7 fF, against 87.64 fF from the bench.

The series resistance in the kit's models makes the pad see about 28 % of the junctions. If the real diodes had less series resistance at 1.85 GHz, the pad would add up to the junction figure, which is still under the row.

## Sample cells

| Cell | Parameters | Area |
|---|---|---|
| prim_rf_pad | pad60, exit at the bottom, shield pitch 2 um, slot 0.5 um | 4680 um2 |
| prim_rf_pad_2 | pad80, exit 20 um wide to the right, pitch 1 um, slot 0.3 um, inset 2 um | 7840 um2 |
| prim_rf_pad_3 | pad34 (34.2 um), exit 30 um wide and 7 um long to the left, pitch 10.3 um, slot 0.3 um, no inset, vss exit 7 um | 1648.4 um2 |
| analog_pad | pad60 with 40 um by 1.1 um dantenna and dpantenna | 7679.3 um2 |
| prim_analog_pad_2 | pad34 with an 8 um exit 8 um wide, 40 by 10 um dantenna, 0.48 by 10 um dpantenna, gap and ring width 0.3 um | 4148.1 um2 |

The areas are signoff's, from `signoff run signoff/vco.toml --only drc,lvs,pex`. The third rf_pad and the second analog_pad sit at edges of the ranges where an earlier version of the primitives drew cells that failed the kit's Pad.aR, Pad.d1R, M1.b and M1.f rules. All five pass signoff's drc and pex, and both analog pads pass lvs. signoff's lvs refuses a cell whose schematic holds no device, which the three bare pads are, so `signoff/pending` holds a row for each whose reason starts with 'tool:'. In its place `tests/magic.tcl` extracts each written GDS with Magic and checks that pad and vss are both present and apart and that no device appears.
