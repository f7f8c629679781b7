# beltankpads

A 1.8 GHz differential LC VCO on IHP SG13G2 from 1.2 V devices, and the Magic Tcl library of layout primitives that draws it. The VCO follows "A 1.8 GHz SiGe HBT VCO using 0.5 um BiCMOS Process" (section III, Fig. 4), translated to an NMOS cross-coupled pair of sg13_lv_nmos fed by a sg13_lv_pmos tail. An analog pad cell with dantenna and dpantenna ESD diodes and a two-input transmission-gate mux belong to the same release.

The specification is `signoff/vco.limits.toml`. What is not met yet is listed in `signoff/pending`, one row each with its reason.

## Status

| Part | State |
|---|---|
| guard_ring, xpair, mirror primitives | drawn, four sample cells pass DRC, LVS and PEX; our guard-ring check passes every layout (`doc/checks.md`) |
| spiral (the kit's inductor3 PCell), its model and our extraction | two sample cells pass DRC, LVS and PEX |
| VCO core and tank on the schematic (`xschem/vco_core.sch`) | band covered at the three corners in the core bench (`doc/vco_design.md`) |
| vco schematic (`xschem/vco.sch`): vco_pair, vco_bias, prim_tank, vco_buffer and two analog_pad cells | the source of the vco's LVS; the rows are judged on the extraction (next rows) |
| varactor_array primitive and the tank cell (spiral, varactors, fixed capacitor) with our extraction | two array sample cells and prim_tank pass DRC, LVS and PEX |
| rf_pad primitive and the analog_pad cell (pad, dantenna, dpantenna) | pass DRC and PEX; analog_pad passes LVS, the bare pads wait on a tool row; pad_capacitance met after extraction (`doc/analog_pad.md`) |
| vco_pair (pair and tail mirror in three rows), vco_bias (enable, precharge capacitor and gate-bias ladder), vco_buffer (mirror-image buffer, 1:80 tail) | drawn; pass DRC, LVS and PEX (`doc/vco_layout.md`) |
| vco top cell | drawn; passes DRC, LVS and PEX on our extraction, on which signoff's vco bench meets band, core_current, pad_swing and startup at the three corners and in the mismatch samples, and at the eleven crossings of `study/crossings.toml`, passives against transistors among them (`doc/vco_design.md`); the three faults are caught |
| tg_mux cell (two transmission gates and the select inverter) and its bench | passes DRC, LVS and PEX; mux_ron met at the three corners on the extraction with wire resistance; slow transistors at the low supply fail it except near the hot corner, and at -40 C slow transistors at 1.2 V and typical ones at 1.08 V fail it too (`doc/tg_mux.md`, `signoff/pending`) |
| noise bench (phase noise at 1 MHz by the paper's equation (2)) | runs on the extracted vco at the band centre; the stretch row is missed at every corner (`doc/vco_design.md`, section Phase noise) |

## Set-up and use

The machine needs Magic, xschem, netgen, KLayout, ngspice, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and the machine's `signoff` command, which is required for sign-off. `.ci/run` installs make and Tcl from Debian where they are missing and stops with a message where another tool is missing.

```
make          # every layout (build/gds) and schematic netlist (build/schematic)
make extract  # our own extracted netlist of each cell with a spiral or a tank, and of the vco's subcells (build/extracted)
make models   # models/spiral.lib from layout/spirals.txt
make bench    # the VCO core bench at typical, slow_hot and fast_cold (build/bench/vco_core)
make vco-study vco-crossings tank-ac vco-extracted-tank vco-extracted-cells vco-extracted-crossings tank-share loss-budget noise-trnoise noise-mend buffer-input   # studies outside make test
make check    # the guard rings (also alone: make guard-ring), our own latch-up distance and wide-line spacing, and the kit's antenna rules, on every layout (build/check)
make views    # PNG pictures with the subcells' names: vco, prim_tank, analog_pad and tg_mux in doc/views, every other sample cell in build/views (after make)
make test     # unit tests, make check, the varactor count on the extracted vco, the core bench, then signoff run signoff/vco.toml
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

| Path | Contents |
|---|---|
| `lib/beltank/` | the Tcl package of primitives (`package require beltank` in Magic) |
| `layout/` | one Magic script per cell, writing `build/gds/CELL.gds`; the spiral, resistor and pad tables and their KLayout PCell writers |
| `models/` | the spiral model and its generator |
| `extract/` | our own extraction of cells that hold a spiral |
| `checks/` | our own measurements of the kit's latch-up distance and wide-line spacing (`doc/checks.md`) |
| `xschem/` | one schematic per cell, netlisted with the kit's xschemrc; `vco.tcl` writes `vco.sch` and its subcells' schematics and symbols, `vco_core.tcl` the core bench's cell, both from `vco_sizes.tcl`; testbenches in `xschem/tb/` |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `bench/` | signoff's vco and pad benches (`vco.tcl`, `pad.tcl`), the VCO core bench, their measurements, the varactors' series resistance, the loop-gain and segment-gain studies |
| `tests/` | tcltest cases for the primitives and the benches, in tclsh and in Magic; test inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `study/` | ngspice decks behind the figures in `doc/` |
| `doc/` | primitives, design notes and the design review table |

## Packages

CACE will drive the datasheets. No datasheet exists yet, so nothing in this release uses it.
