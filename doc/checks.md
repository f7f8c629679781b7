# Own rule checks

Every MOS device's own guard ring and two of the kit's rules are checked by scripts of our own, on every layout that `make` builds, and the kit's antenna rules, which signoff's drc leaves out, are run by the kit's own runner. `make check` runs all four in KLayout's Python module on each `build/gds/CELL.gds`, writes `build/check/guard_ring.txt`, `build/check/latchup.txt`, `build/check/wide_metal.txt` and `build/check/antenna.txt`, prints them, and fails on a violation or on any input it cannot read. `make guard-ring` runs the guard-ring check alone. `make test` runs it after the unit tests and before signoff, so a violation fails CI.

Both read the kit's own files for layer numbers and rule values and hard-code no layer. A missing or unreadable GDS, a GDS without the named cell, a layer that the kit's files do not name, or a layer with shapes but no area all stop the check with a message and a non-zero status.

## Guard rings

`checks/guard_ring.py GDS CELL ...` finds every MOS transistor of a cell and the innermost closed ring of tie diffusion around it. An nmos must sit in a ring of substrate ties (a p ring), and a pmos in a ring of well ties in its own NWell (an n ring). That ring must not hold a transistor of the other kind. The layer numbers come from the kit's layer properties file, as for the latch-up check, and the layers are the kit's own derivations in its KLayout DRC deck:

| Layer | Kit name | Taken as |
|---|---|---|
| pwell | pwell | the cell's extent less PWell.block, NWell and the 1 nm rim of DigiSub |
| nmos channel | ngate | GatPoly over Activ outside pSD and nSD.block, in pwell |
| pmos channel | pgate | GatPoly over Activ in pSD, in NWell |
| substrate tie | ptap | Activ in pSD, in pwell |
| well tie | ntap | Activ outside pSD and nSD.block, in NWell |

As in the latch-up check, a tie polygon counts only where it holds a whole Cont under Metal1. The ties are picked by the Conts inside them, not by KLayout's covering, which drops a tie when another Cont crosses its edge.

A device is one piece of nmos or pmos diffusion with the channels on it, so a row of fingers with its dummies is one device. A message names a device by the centre of its channels in um. A ring is a hole in a merged tie polygon, so a ring with a gap of any width is no ring. Tie polygons never overlap, so the rings around a device are nested, and only the innermost one is judged. A device fails when:

- no ring encloses it (the message says whether an uncontacted loop or an open tie lies around it),
- its innermost ring is of the other kind,
- it is a pmos whose n ring lies outside its own NWell,
- its innermost ring also holds a device of the other kind anywhere in its hole, even one inside a ring of its own.

An outer ring never stands in for the innermost one: an nmos in an n ring fails even inside a good p ring. Only the kit's low-voltage transistors are covered. A channel under ThickGateOx fails with a message saying so, as does GatPoly over Activ that is neither an nmos nor a pmos channel. A cell without transistors passes. Each cell gives a line with its counts, one line a fault, and a last line as the other checks do:

```
guard_ring vco_pair: devices 1 nmos 3 pmos, rings 1 p 1 n
guard_ring no_ring: nmos at (5.00, 4.00) um has no enclosing ring
FAIL guard_ring: no_ring
```

The check sees geometry only. It does not follow nets, so a ring on the wrong supply, or a floating one, passes as long as one Cont under Metal1 sits on it. The number of contacts, the ring's width and its distance to the device are not measured (the distance from N+ to a tie is the latch-up check's). A loop made partly of p ties and partly of n ties is no ring. Devices of one kind may share a ring. Isolated PWell, the kit's rf transistors and varactor kinds and thick-oxide transistors are not judged.

`tests/guard_ring.tcl` runs the check on cases that `tests/make_guard_ring_cases.py` writes into `build/` from `tests/cases/guard_ring_cases.txt`. The clean cases are an nmos in a p ring, a pmos in an n ring in NWell, a ring without devices, an nmos and a pmos each in its own ring inside a common p ring, two nmos placed as a subcell, and a ring with a second Cont across its outer edge. The failing cases, each held to its exact message, are a device without a ring, rings with a 1 um and a 10 nm gap, a loop without Cont, an nmos in an n ring (alone and inside a p ring), a pmos in a p ring, a pmos in an n ring of another NWell, an nmos and a pmos in one p ring, the common-ring case with the nmos's own ring removed, a clean and a failing nmos in both orders at unequal distances, a thick-oxide nmos and GatPoly over n+ in NWell. A missing or garbled GDS, a missing cell, a layer file that lacks or garbles a layer, a missing layer file and an unset PDK_ROOT are refused.

For vco_pair the devices and rings were also counted from the GDS with a separate KLayout script that lists each layer's shapes as boxes (not the check's code). The cell holds one n ring of four 0.5 um sides in its only NWell, with three pSD rows inside it crossed by 38 GatPoly each, and one p ring outside the NWell around one n+ row crossed by 28 GatPoly. Every Cont on both rings lies under Metal1. The check reports the same 1 nmos, 3 pmos, 1 p ring and 1 n ring.

The fault missing_guard_ring (`tests/faults/missing_guard_ring.patch`) draws vco_pair's cross-coupled pair without its ring and leaves everything around it. signoff's [[fault]] entry rebuilds vco_pair and the vco and runs `make guard-ring`, which must print `guard_ring vco_pair: nmos at (0.00, 5.52) um has no enclosing ring`.

## Latch-up distance

`checks/latchup.py GDS CELL ...` measures the largest distance from any point of an N+ area outside NWell to the nearest substrate tie, and fails above 20 um. The layers follow the kit's latch-up deck (`rule_decks/feol/7_2_latchup.drc`, with the definitions of nactiv, pactiv, pwell and ptap from the kit's `ihp-sg13g2.drc`): N+ is Activ outside pSD and NWell, and a tie is Activ in pSD outside NWell, in PWell. N+ under PWell.block or nSD.block is left out as the kit leaves it out, and the limit is the kit's LU_b from `sg13g2_tech_default.json`. The kit's `sg13g2.map` names no front-end layer, so the layer numbers come from its `sg13g2.lyp`. We add two conditions: the channel under GatPoly is not part of an N+ area, and a tie counts only where it holds a Cont that Metal1 covers.

The kit's LU.b only asks that an N+ area touches the ties grown by 20 um, in octagons and 0.5 um steps; the kit's deck passed four of our cases that ours fails (an area reaching 20.01 um, one from 5 to 25 um, one 20 to 26 um from the nearest contacted tie with an uncontacted p+ beside it, and one with only an uncontacted tie). Ours asks it of every point: an area whose near end is 5 um from a tie and far end 25 um from it reports 25 um and fails. The distance is found by bisection on d, growing the ties by d as bands along their edges and 1024-gons at their corners, rounded toward the tie, so the figure is never below the true Euclidean distance and at most 3 nm above it.

A cell without N+ outside NWell reports "no N+ area outside NWell" and passes. A cell with N+ but no tie fails.

By hand, for the test case `diagonal` (a tie from (0, 0) to (2, 2) um, N+ from (10, 10) to (14, 13) um): the far corner (14, 13) is sqrt(12^2 + 11^2) = 16.279 um from the tie's corner (2, 2). The check reports 16.279 um.

## Wide-line spacing

`checks/wide_metal.py GDS CELL ...` measures, for each rule, the smallest space beside a wide line less the required space. Width and run follow the kit's deck: the wide part of a line is what survives sizing down and up again by half the width limit (so a line exactly at the limit is not wide), and a pair of edges counts only where one projects more than the run limit onto the other. The values come from the kit's `sg13g2_tech_default.json`.

| Rule | Layer | Wide above | Run above | Space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

Exemptions, the same as the kit's:

- TopMetal2 under the inductor marker (IND, 27/0) is not taken as a wide line, because the kit's inductor PCell sets its own turn spacing, and the kit's TM2.bR leaves it out the same way. TopMetal2 inside the marker still counts as a neighbour of a wide line outside it. Without this, our spirals and the tank would fail TM2.bR at their 2.1 um turn space.
- Only the drawing datatype is read, as in the kit's deck, so fill and pins are left out. None of our cells holds fill or slits.

The kit shields its spacing check, which hides a second wide line and a notch inside one polygon. Ours measures without shielding, so it is stricter there. Distances are taken in floating point and rounded down, so a slanted space just short of a limit does not pass on rounding.

By hand, for the test case `space-under-a`: on Metal1 the left line is 0.5 um wide and both lines run 5 um, so 0.22 um applies, and the space is 0.715 - 0.5 = 0.215 um, a margin of -0.005 um. The check reports -0.005 um and fails.

## Antenna rules

`checks/antenna.py GDS CELL ...` runs the kit's `run_drc.py --antenna_only` on one cell at a time, each in its own folder `build/check/antenna/CELL`, which is emptied first so that an old report is never read again, and reads the report that the run leaves there. The runner's default settings are kept. A cell fails on any marker. A marker names its rule and the centre of the marked gate in um, and the subcell it lies in where it is not the top cell. A gate over a limit is marked once for every cumulative metal step at and above the layer where the limit is crossed, so one long Metal1 wire on a gate gives seven Ant.b markers. The check also fails when PDK_ROOT is not set, when a GDS is missing, unreadable or lacks the cell, when the run leaves no report or one that cannot be parsed, when the report is on another cell, and when the runner exits with a status other than 0 or 1. The runner exits 1 when it crashes as well as on markers, so a status of 1 next to a report without markers fails too.

Its tests (`tests/antenna.tcl`, with cases from `tests/make_antenna_cases.py`) run the real runner on a gate of the kit's minimum size with a 30 um Metal1 wire and no diode (400 against the limit of 200, seven markers), the same gate with a 2 um wire and with the long wire tied to n+ diffusion (both clean), and the long-wire gate placed as a subcell, and they run stand-in runners that leave no report, a garbled or truncated one, one on another cell, or a wrong status.

The first run on our layouts found prim_varactor_array_3 with 16 markers (Ant.b_TopMetal1 and Ant.b_TopMetal2): its 75 um MIM's top plate, on TopMetal1, sat on a gate of four 10 um by 0.5 um fingers, a cumulative ratio of 283.8 against 200. varactor_array now refuses a segment whose gate carries more than 180 times its area of TopMetal1 (the MIM's top plate and the via stack's TopMetal1), which leaves room for the lower metals under the kit's 200, and the sample cell's 75 um segment has eight fingers. The vco's own segments stay below 20.

## Results on our cells

`make check`, on the twelve layouts of this release:

| Cell | Largest N+ to tie | Smallest wide-line margin |
|---|---|---|
| prim_xpair_n | 5.750 um | 0.285 um (M1.e) |
| prim_xpair_p | no N+ outside NWell | 0.000 um (M2.e) |
| prim_mirror_p | no N+ outside NWell | 0.005 um (M2.e) |
| prim_mirror_n | 1.848 um | 0.000 um (M2.e) |
| prim_spiral_2n9 | no N+ outside NWell | no wide line near a neighbour |
| prim_spiral_5n3 | no N+ outside NWell | no wide line near a neighbour |
| prim_varactor_array | 2.098 um | 0.285 um (M1.e) |
| prim_varactor_array_2 | 1.848 um | 0.285 um (M1.e) |
| prim_tank | 2.098 um | 0.285 um (M1.e) |
| prim_rf_pad | no N+ outside NWell | 0.280 um (M1.e) |
| prim_rf_pad_2 | no N+ outside NWell | 0.080 um (M1.e) |
| analog_pad | 2.150 um | 0.280 um (M1.e) |

`make guard-ring` on the 27 layouts of this release passes every one. The vco holds 16 nmos and 8 pmos devices in 18 p rings and 8 n rings: the tank's eight varactor banks each in its own p ring (a ninth is the spiral's), the pair in its p ring and the tail mirror's three rows in one n ring, vco_bias's two nmos and three pmos each in its own ring (a third p ring holds the ladder), vco_buffer's two pair halves each in a p ring, the tail mirror's three rows in one p ring and M10 and M11 each in an n ring, and each analog pad's p and n diode rings, which hold no MOS device.

The largest latch-up distance is 5.750 um in prim_xpair_n. The smallest wide-line margin is 0.000 um, on Metal2 in prim_xpair_p and prim_mirror_n, where the finger rows' 0.24 um track space meets the rule exactly. A space at the limit passes. The kit's own deck, run on every cell, finds no wide-line violation either.
