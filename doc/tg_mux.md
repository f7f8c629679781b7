# Transmission-gate mux

tg_mux passes in0 or in1 to out over the whole range from 0 to VDD, chosen by sel. Each path is a transmission gate, one sg13_lv_nmos and one sg13_lv_pmos in parallel between its input and out. An inverter makes selb from sel, and sel high selects in1. On the extracted layout, with its wire resistance, the selected gate's on-resistance is at most 38.76 ohm over the three corners of the specification (slow_hot, in1 at an input level of 0.545 V), against the 50 ohm of the mux_ron row; the schematic gives 31.24 ohm there.

| Port | Kind | Meaning |
|---|---|---|
| in0 | analog | passed to out while sel is low |
| in1 | analog | passed to out while sel is high |
| sel | digital, 0 or VDD | select |
| out | analog | the mux output |
| vdd | supply | PMOS bodies and the inverter's source |
| vss | supply | NMOS bodies and the inverter's source |

## Devices and sizes

| Device | Kind | Gate | Between | Width, fingers, length |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | selb | in0 and out | 200 um, 20 of 10 um, 0.13 um |
| MP0 | sg13_lv_pmos | sel | in0 and out | 600 um, 60 of 10 um, 0.13 um |
| MN1 | sg13_lv_nmos | sel | in1 and out | 200 um, 20 of 10 um, 0.13 um |
| MP1 | sg13_lv_pmos | selb | in1 and out | 600 um, 60 of 10 um, 0.13 um |
| MNI | sg13_lv_nmos | sel | selb and vss | 4 um, 2 fingers, 0.13 um |
| MPI | sg13_lv_pmos | sel | selb and vdd | 8 um, 2 fingers, 0.13 um |

NMOS bodies are on vss and PMOS bodies on vdd. The sizes live in `xschem/tg_mux_sizes.tcl` (gate_n, gate_p, select_n, select_p). The bench gave no reason to change them. The PMOS is three times as wide as the NMOS, which makes the two halves of a gate nearly equal at mid-rail (34.2 mS and 31.3 mS at typical, below), where the on-resistance peaks.

`tclsh xschem/tg_mux.tcl xschem` writes `xschem/tg_mux.sch` and `xschem/tg_mux.sym` from the sizes with the drawing procs of `xschem/draw.tcl`. The two gates stand side by side with their inputs on top and out along the bottom, and the inverter sits to their left. sel runs over the top to the inner gates (MP0, MN1) and selb under the bottom to MP1. The symbol's pin order gives the subcircuit's port order, in0 in1 sel out vdd vss. The Makefile netlists it as any other cell (`build/schematic/tg_mux.spice`), with six devices, each m=1.

## Bench

signoff runs `tclsh bench/mux.tcl` as [[bench]] mux on the cell tg_mux at every corner. The bench includes signoff's header and netlist and places two copies of the cell, one with sel at vdd (in1 selected) and one with sel at vss (in0 selected). One DC sweep of the input level, from 0 to the corner's VDD in 5 mV steps, drives the selected input of both copies. In each copy a source holds out 1 mV below the input level, so the on-resistance is 1 mV over the current through that source. The input that is not selected follows out through a voltage-controlled source. The sweep is written to `sweep.txt` in the run folder, and procs of the bench read it, refuse a sweep that misses a level, holds a field that is not a number, or does not span 0 to VDD, and print:

| Figure | Meaning |
|---|---|
| ron_ohm | the largest on-resistance over the sweep and both paths, the row's figure |
| ron_worst_level_v | the input level of that point |
| ron_in0_ohm, ron_in1_ohm | each path's largest |
| ron_in0_worst_level_v, ron_in1_worst_level_v | each path's level of its largest |
| ron_PATH_0v_ohm, ron_PATH_half_ohm, ron_PATH_vdd_ohm | each path at 0, VDD/2 and VDD |

We chose the bench's settings on these runs of it at the corners, with the offset or the other input changed:

- Offset. With 0.1 mV, 1 mV and 10 mV the largest figure reads 15.265, 15.264 and 15.268 ohm at typical and 30.698, 31.239 and 31.272 ohm at slow_hot. At 125 C about 64 nA flows through the junctions of the four devices on out (read from a sweep with no offset), which is 0.2 % of the gate's 32 uA at 1 mV but 2 % at 0.1 mV. At 10 mV the figures at the ends of the range move by 0.5 % (2.964 against 2.980 ohm at 0 V, typical). 1 mV keeps both effects near 0.2 % or below.
- The input that is not selected. Following out leaves no voltage across the gate that is off, so that gate adds no current. Held at 0 V or at VDD instead, it moves the largest figure at slow_hot to 31.292 or 31.140 ohm.
- Tolerance. ngspice takes a current as converged within reltol, 1e-3 by default. With the default the figure at typical and 0.6 V read 15.271 ohm, against 15.261 ohm with reltol at 1e-6, which the deck sets.
- Step. Around the largest figure of the three corners, at slow_hot, neighbouring levels differ by less than 0.2 %, so a 5 mV step finds the peak closely enough.

`tests/mux.tcl` checks the procs on small sweeps in `tests/cases` (prefix mux_): figures just past and just inside 50 ohm printed to the milliohm, unequal peaks with the larger one low and high in the range, a missing level, a garbled number, a short sweep and an empty file. It also runs the bench on resistors in place of the gates, which must read each resistor exactly, and on a netlist that ngspice cannot run, which must exit non-zero, and checks that the committed schematic and symbol are what the generator writes.

## On-resistance

`signoff sim CONFIG mux --schematic`, with a configuration that holds the include and [spice] part of signoff/vco.toml, tg_mux taken from its schematic and the [[bench]] mux entry (resistances in ohm):

| Corner | Process, temperature, VDD | ron_ohm | Level | At 0 V | At VDD/2 | At VDD |
|---|---|---|---|---|---|---|
| typical | tt, 27 C, 1.2 V | 15.264 | 0.605 V | 2.980 | 15.261 | 3.397 |
| slow_hot | ss, 125 C, 1.08 V | 31.239 | 0.545 V | 4.419 | 31.214 | 4.929 |
| fast_cold | ff, -40 C, 1.32 V | 7.440 | 0.645 V | 2.421 | 7.426 | 2.271 |

The two paths read the same to the milliohm at every corner, as the schematic is symmetric. The table below and the picture give the worse of the two paths against the input level, from the same runs' sweeps and from the cold crossing's (next section), written by `$PYTHON_EXE study/mux_plot.py doc/tg_mux_ron.png NAME=SWEEP ...` (KLayout's Python module draws it):

| Input level | typical | slow_hot | fast_cold | ss_cold |
|---|---|---|---|---|
| 0.0 V | 2.98 ohm | 4.42 ohm | 2.42 ohm | 3.34 ohm |
| 0.1 V | 3.44 ohm | 5.36 ohm | 2.67 ohm | 4.33 ohm |
| 0.2 V | 4.16 ohm | 6.92 ohm | 3.04 ohm | 6.17 ohm |
| 0.3 V | 5.37 ohm | 9.84 ohm | 3.62 ohm | 10.23 ohm |
| 0.4 V | 7.65 ohm | 16.24 ohm | 4.57 ohm | 22.23 ohm |
| 0.5 V | 11.95 ohm | 28.49 ohm | 6.08 ohm | 89.78 ohm |
| 0.6 V | 15.26 ohm | 27.12 ohm | 7.29 ohm | 111.28 ohm |
| 0.7 V | 12.44 ohm | 15.46 ohm | 7.24 ohm | 22.91 ohm |
| 0.8 V | 8.26 ohm | 9.77 ohm | 6.10 ohm | 10.65 ohm |
| 0.9 V | 5.92 ohm | 7.11 ohm | 4.68 ohm | 6.78 ohm |
| 1.0 V | 4.66 ohm | 5.67 ohm | 3.66 ohm | 5.04 ohm |
| 1.1 V | 3.90 ohm | | 3.02 ohm | |
| 1.2 V | 3.40 ohm | | 2.61 ohm | |
| 1.3 V | | | 2.32 ohm | |
| VDD | 3.40 ohm | 4.93 ohm | 2.27 ohm | 4.23 ohm |
| largest | 15.26 ohm at 0.605 V | 31.24 ohm at 0.545 V | 7.44 ohm at 0.645 V | 215.03 ohm at 0.555 V |

![On-resistance against input level](tg_mux_ron.png)

### By hand at typical and VDD/2

`study/mux_hand.sp` biases each device of one gate alone as the bench does at typical and 0.6 V (input at 0.6 V, out 1 mV below, gates at 1.2 V and 0 V, bodies at 0 V and 1.2 V). It prints the model's gds and the current over the offset, then repeats both with out 0.1 mV below. It runs in a folder that holds the kit's .spiceinit, as `make study` runs its decks.

| Offset | | NMOS | PMOS | Both in parallel |
|---|---|---|---|---|
| 1 mV | current over the offset | 34.220 mS | 31.307 mS | 15.261 ohm |
| 1 mV | gds | 34.039 mS | 31.139 mS | 15.343 ohm |
| 0.1 mV | current over the offset | 34.058 mS | 31.463 mS | 15.262 ohm |
| 0.1 mV | gds | 34.040 mS | 31.442 mS | 15.271 ohm |

The current over 1 mV gives 15.261 ohm, the bench's figure (ron_in1_half_ohm = 15.261). The pair's resistance from gds reads 0.5 % high, because gds is the slope at the end of the step with the source held. Over the step the PMOS, whose drain is on out, loses 1 % of its gds, while the NMOS, whose source is on out, gains its gm and gmb (0.36 mS at 1 mV) as out moves. The current averages both over the step, and the two changes nearly cancel in the pair. At 0.1 mV gds and the current agree within 0.1 %, and the pair reads 15.262 ohm.

## Cold crossing

At ss, -40 C and 1.08 V (ss_cold of study/crossings.toml, outside the specification's corners) the largest figure is 215.03 ohm at 0.555 V, and 190.31 ohm at VDD/2, more than four times the row's limit. The row also fails on slow transistors at 1.08 V at room temperature and holds there only near the hot corner. At -40 C it also fails with slow transistors at 1.2 V and with typical ones at 1.08 V. `tclsh study/mux_crossing.tcl FOLDER` runs the bench there outside signoff, with a header written the way signoff writes its own. The thresholds rise in the cold slow corner. A copy of `study/mux_hand.sp` moved to that corner and 0.54 V gives a threshold of 0.534 V for the NMOS and 0.608 V for the PMOS, with their bodies at the rails. Their sum exceeds VDD, so at mid-rail both devices are at or below threshold and neither conducts well. We have not mended it, and `signoff/pending` lists the miss with its figure. As the resistance falls about in proportion to the width, the gates would need some 4.3 times their width to meet 50 ohm there, which we have not simulated.

## Layout

`layout/tg_mux.tcl` draws the cell from the sizes in `xschem/tg_mux_sizes.tcl` with the device primitive (`doc/primitives.md`), each device in its own ring with dummies. Along the bottom, left to right: MP0 and MN0 (the in0 gate), MNI and MPI (the inverter), MN1 and MP1 (the in1 gate). Above the row runs a channel of Metal4 buses, one a net, from the row upwards vss and vdd (1 um), sel and selb (0.5 um), and in0, out and in1 (2 um). Each Metal2 track of a device rises on Metal3 risers to its bus, the pass devices' drains and sources on several 1.5 um risers spread along the row, and each ring is tied through a Metal2 and Metal3 stack to vss (p rings) or vdd (n rings). The ports sit at the buses' left ends. The cell is 116.58 by 25.005 um, 2915.1 um2, and passes signoff's drc, lvs and pex and our own guard-ring, latch-up, wide-line and antenna checks (`make check`). `make views` draws the picture below.

![The tg_mux layout](views/tg_mux.png)


signoff extracts tg_mux with its wire resistance (`parasitics = "rc"` in signoff/vco.toml), because the row is a resistance. On that netlist (`signoff sim` on a configuration that names tg_mux so, the same bench):

| Corner | ron_ohm | Level | in0 largest | in1 largest | in1 at 0 V, VDD/2, VDD |
|---|---|---|---|---|---|
| typical | 22.812 | 0.605 V | 18.336 | 22.812 | 11.926, 22.807, 12.558 |
| slow_hot | 38.757 | 0.545 V | 34.011 | 38.757 | 13.346, 38.727, 14.090 |
| fast_cold | 15.073 | 0.575 V | 11.712 | 15.073 | 11.365, 14.973, 11.432 |

Against the schematic the wiring adds 2.2 to 9.2 ohm to a path, more to in1, whose devices sit at the far end of the buses from the ports. The row holds with 11.2 ohm to spare at slow_hot. Wider in0, in1 and out buses, or ports at both ends, would take most of the wiring's share if the margin were needed.

## Not done

- The cold crossing misses the row's 50 ohm by more than four times (215.03 ohm on the schematic), and `signoff/pending` lists it. The row also fails on slow transistors at 1.08 V at room temperature and holds there only near the hot corner. At -40 C it also fails with slow transistors at 1.2 V and with typical ones at 1.08 V. A mend (wider gates or a boosted gate drive) is not built.
- Only the on-resistance is measured. Off isolation, charge injection, switching time and leakage of the gate that is off are not.
