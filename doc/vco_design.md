# VCO design notes

The VCO is a differential LC oscillator with an NMOS cross-coupled pair of sg13_lv_nmos, a sg13_lv_pmos tail into the centre tap of the kit's three-terminal spiral, a symmetric pair of inversion-mode MOS varactor banks, and a degenerated class-A buffer with open drains into the output pads. This note covers the core and the tank on their own schematic, `xschem/vco_core.sch`, and then the whole block on the schematic, `xschem/vco.sch`, with the buffer, the enable and signoff's vco bench. The layout is in `doc/vco_layout.md`; the extracted figures are in the tables below, named by their runs.

Every figure below names the command that made it. The core bench is `make bench`, which runs `tclsh bench/vco_core.tcl CORNER build/bench/vco_core/CORNER` for typical, slow_hot and fast_cold and writes `build/bench/vco_core/CORNER.txt`. `make vco-study` runs the loop-gain, crossing and bias-noise commands quoted below, and `make study` the check deck of the varactor resistance. None of these is part of `make test` except the core bench.

## Core

| Port | Meaning |
|---|---|
| vddc | core supply, also feeds the bias ladder |
| vss | ground, body of every NMOS |
| tune | tuning voltage, 0 to 1.2 V, on the varactors' source and drain |
| en | high switches the gate-bias ladder on |
| iref | reference current sink (50 uA times bias_scale in the bench) |
| tankp, tankn | tank nodes, drains of the pair |

| Device | Size | Role |
|---|---|---|
| M1, M2 | sg13_lv_nmos 120 um / 0.13 um, 12 fingers | cross-coupled pair |
| M3 | sg13_lv_pmos 8 um / 0.5 um, 2 fingers | reference diode |
| M4 | sg13_lv_pmos 400 um / 0.5 um, 100 fingers | tail, 1:50, 2.5 mA nominal |
| L1 | spiral_4n1, 4 turns, w 7 um, s 2.1 um, d 125 um | 4.066 nH differential |
| C1 | cap_cmim 26.5 um square | fixed capacitor, tankp to tankn |
| Ccp/Ccn 0 to 3 | cap_cmim 40, 23, 23, 40 um square | coupling capacitors |
| Mvp/Mvn 0 to 3 | sg13_lv_nmos 170, 60, 60, 170 um / 0.5 um, 2.5 um fingers | varactors, drain and source on tune |
| Rbp/Rbn 0 to 3 | rppd 0.5 um wide, 1.5, 4.6, 4.6, 1.5 um long (902 and 2476 ohm) | gate bias resistors |
| Rl0 to Rl4 | rppd 2 um wide, 4.0, 2.25, 2.0, 1.55, 3.3 um long | bias ladder, 1984 ohm with the switch |
| M5 | sg13_lv_pmos 20 um / 0.13 um | ladder switch at the top (111 ohm) |
| M6, M7 | sg13_lv_pmos 2 um, sg13_lv_nmos 1 um, 0.13 um | inverter for the switch |

The schematic is written by `xschem/vco_core.tcl` from the size table at its top. The pair and the tail differ from the primitives' sample cells (80 um pair, 1:56 mirror), because the study below moved them.

The tail sits between vddc and the centre tap, which rests one pair Vgs above ground, so the stack is one Vgs plus the tail. `tclsh bench/loop_gain.tcl slow_hot build/bench/loop_gain 0.0` gives at slow_hot and tune 0 V:

| Figure | Value |
|---|---|
| Tail source-drain voltage | 0.578 V (Vdsat 0.288 V) |
| Tail current | 2.235 mA |
| Pair gm / Id, each device | 13.48 mS / 1.117 mA (12.1 /V) |
| Tank conductance at 1662 MHz, from AC | 5.15 mS (hand sum from the parts 4.54 mS) |
| Loop gain (gm/2) / G | 1.31 |
| Start-up from the ladder edge (transient) | 12.6 ns |

The loop gain is taken where the imaginary part of the differential admittance crosses zero, with G = Re(Y) + gm/2 because the active pair adds -gm/2. The hand sum counts the spiral's series loss at ind_q = 7 (3.65 mS) and each bias resistor's loss seen through its coupling capacitor (0.88 mS). The 12 % between them is mostly the pair's output conductance and the varactors' channel loss, which the hand sum leaves out. The band's bottom at slow_hot (1676 MHz) is where Rp is lowest, because the model's series R is fixed at its 1.85 GHz value (finding 10), so tune 0 V at slow_hot is the start-up case.

The ss, -40 C, 1.08 V crossing starts in 6.4 ns at tune 0 V with 0.377 V amplitude (`tclsh bench/vco_core.tcl -corners study/crossings.toml ss_cold build/bench/crossings/ss_cold 0.0 0.6 1.2`).

## Tank

### Inductor

spiral_4n1 (4.066 nH from the current-sheet expression, `doc/spiral.md`) gives Rp = Q omega L of 331, 473 and 614 ohm differential at ind_q 7, 10 and 13 at 1.85 GHz. It leaves 1.8 pF of differential tank capacitance at 1.85 GHz, enough for the pair, 100 fF of estimated buffer, pad and wiring load on each node, the varactor banks and a fixed capacitor to trim the centre. A larger spiral raises Rp and the loop gain in proportion but leaves less room for the loads at the top of the band. We did not simulate a second inductance with the final banks.

### Varactor kind

The banks are sg13_lv_nmos in inversion mode, AC-coupled through cap_cmim, with the gate biased through rppd and the tune voltage on drain and source. The C-V step of an inversion-mode device is abrupt, so the bank is split into segments whose gates sit at staggered taps, and every segment then steps at its own tune voltage. That needs AC coupling, because a directly coupled sg13_lv_pmos bank has its gate on the tank, whose common mode is fixed by the pair, so its step sits at one tune voltage and cannot be staggered.

`study/varactor_kind.sp` (`make study`) compares the two for one 170 um device at typical from the model's gate capacitance:

| Kind | C max | C min | Step (90 % to 10 %) |
|---|---|---|---|
| sg13_lv_nmos, gate on a 0.84 V tap, AC-coupled | 0.880 pF | 0.087 pF | tune 0.27 to 0.55 V |
| sg13_lv_pmos, gate on the tank at 0.51 V, well on tune | 0.619 pF | 0.173 pF | tune 0.08 to 0.27 V |

The NMOS device changes by a factor of 10 and its step moves with its tap. The PMOS device changes by 3.6, and every segment would step in the same 0.19 V near the bottom of the tune range, where the tank's common mode puts it.

### Segments and gate bias

Four segments a side (finding 17), each one merged device with one bias resistor. The large segments sit at the lowest and highest taps and the small ones between them, so the tuning gain stays near constant across the band. The taps divide vddc, at 0.280, 0.445, 0.594 and 0.713 of it at typical (operating point of the typical tune 0 V deck with en high), so the steps move with the supply. At slow_hot the lower taps invert the varactors less at the top of the tune range, which raises the top end, and at fast_cold the higher taps lower the bottom end. Both help the corner that limits. They do not help where slow transistors meet bcs passives, so the vco's own ladder sets its lower taps higher (section Gate-bias taps), and the core bench's cell keeps these taps.

The ladder's switch is at its top. With en low the ladder is open and every gate rests at vss, and with en high the gates rise to their taps. A switch at the bottom would leave the gates at vddc with en low, so at turn-on the top gate would fall from vddc while the swing grows. We chose the top from that reasoning and did not simulate the other position.

The ladder draws about 0.60 mA at typical (1.2 V over 1984 ohm by hand, from the kit's 260 ohm/sq and 17.5 ohm at each end of a 2 um rppd and 111 ohm for the switch). That current buys the settling time below. Lower ladder currents were tried and not kept (section Oxide). The bias resistors are a few kohm for the same reason (finding 19), which costs about 18 % of the tank's conductance at slow_hot.

## Tuning curves

`make bench`, differential tank amplitude (half of peak-to-peak) after the gate bias has settled:

| Tune (V) | typical f (MHz) | amplitude (V) | slow_hot f (MHz) | amplitude (V) | fast_cold f (MHz) | amplitude (V) |
|---|---|---|---|---|---|---|
| 0.0 | 1720.5 | 0.579 | 1675.5 | 0.322 | 1739.1 | 0.714 |
| 0.1 | 1756.4 | 0.583 | 1718.9 | 0.336 | 1768.4 | 0.710 |
| 0.2 | 1796.2 | 0.590 | 1761.1 | 0.353 | 1803.4 | 0.709 |
| 0.3 | 1836.1 | 0.599 | 1801.6 | 0.366 | 1840.6 | 0.714 |
| 0.4 | 1880.7 | 0.602 | 1852.3 | 0.378 | 1876.6 | 0.717 |
| 0.5 | 1929.1 | 0.603 | 1902.5 | 0.392 | 1919.1 | 0.711 |
| 0.6 | 1972.9 | 0.611 | 1934.8 | 0.406 | 1966.0 | 0.708 |
| 0.7 | 2005.5 | 0.622 | 1945.6 | 0.411 | 2009.8 | 0.714 |
| 0.8 | 2020.9 | 0.629 | 1947.9 | 0.411 | 2046.0 | 0.727 |
| 0.9 | 2024.2 | 0.630 | 1949.3 | 0.412 | 2069.1 | 0.741 |
| 1.0 | 2025.9 | 0.630 | 1950.7 | 0.412 | 2075.8 | 0.746 |
| 1.1 | 2027.7 | 0.630 | 1952.1 | 0.412 | 2078.1 | 0.746 |
| 1.2 | 2029.5 | 0.630 | 1953.6 | 0.412 | 2080.2 | 0.746 |

| Corner | Bottom (MHz) | Top (MHz) | Band margin (MHz) | In-band gain (MHz/V) | Spread | Core current (mA) | Start-up (ns) | Gate settling (ns) |
|---|---|---|---|---|---|---|---|---|
| typical | 1720.5 | 2029.5 | 79.5 | 399 to 484 | 1.21 | 3.20 | 6.1 | 44.7 |
| slow_hot | 1675.5 | 1953.6 | 53.6 | 406 to 506 | 1.25 | 2.78 | 12.6 | 47.3 |
| fast_cold | 1739.1 | 2080.2 | 60.9 | 351 to 425 | 1.21 | 3.64 | 4.4 | 39.3 |

The band margin is the smaller of f(top) - 1900 MHz and 1800 MHz - f(bottom), so the band is covered at every corner with 53.6 MHz to spare at slow_hot. The tuning gain inside 1.80 to 1.90 GHz at typical is 399 to 484 MHz/V, below the 500 MHz/V target with a spread of 1.21 against 2. Above about 0.75 V the curve flattens, because the highest tap stays low enough for the oxide limit (finding 16), so the band lies in the lower 0.7 V of the tune range, as the review expected.

Start-up is counted from the ladder's en edge at 1 ns to 90 % of the settled amplitude, from a kick of 1 uA for 0.1 ns across the tank (about 0.06 mV). The tail is on from the start in this bench. The core current is the mean supply current over the last 10 ns, with the reference and the ladder included. The gate settling is the worst segment's time to stay within 5 mV of its final common mode, after a 1 ns running mean takes out the even-order ripple. The frequency is measured only after it.

At the crossings, on the ends and mid-tune (`tclsh bench/vco_core.tcl -corners study/crossings.toml CORNER build/bench/crossings/CORNER 0.0 0.6 1.2`):

| Crossing | f at 0 V (MHz) | f at 1.2 V (MHz) | Amplitude at 0 V (V) | Start-up at 0 V (ns) |
|---|---|---|---|---|
| ss, -40 C, 1.08 V, wcs passives, ind_q 7 | 1711.4 | 1966.2 | 0.377 | 6.4 |
| ff, 125 C, 1.08 V, bcs passives, ind_q 13 | 1740.7 | 2065.7 | 0.632 | 7.0 |
| tt, 1.2 V, wcs passives, ind_q 7 | 1657.2 | 1959.1 | 0.404 | 7.5 |
| tt, 1.2 V, bcs passives, ind_q 13 | 1776.2 | 2098.6 | 0.677 | 5.4 |

The band is covered at each crossing, with 23.8 MHz at the bottom of the tt, bcs case as the smallest margin.

## Varactor rules

### Series resistance

PSP models no gate or channel resistance for a varactor. `bench/varactor.tcl` calculates it for every sg13_lv_nmos or sg13_lv_pmos whose drain and source share a node and places it in series with the gate in every netlist that the core bench runs (`bench::core_netlist`, which refuses a netlist without the eight varactors). The channel of each finger is fed from both ends, R = L / (12 Wf mu Cox Vov), at a pessimistic mid-tune overdrive of 0.2 V. The gate is taken as contacted at one end, Rsh Wf / (3 L) with 7 ohm/sq. Cox comes from the model's oxide thickness (2.24 nm), and mu from the field-effect mobility of the model itself (`study/varactor_rs.sp`), because the model's UO gave 1.8 times too little resistance. For one 2.5 um finger at 0.2 V the formula gives 211 ohm and the model's linear-region Id, divided by 12, gives 216 ohm. The large segment gets 3.3 ohm and the small one 9.3 ohm (`tclsh bench/varactor.tcl IN OUT` prints them), a varactor Q of about 20 at full inversion.

The mid-tune run (tune 0.6 V) with and without the resistors: typical 0.613 V against 0.621 V of amplitude, slow_hot 0.407 V against 0.412 V, and the frequency moves by 1.5 MHz. The coupling capacitors in series lift the branch Q, so the loss costs about 1.3 % of amplitude rather than the 10 % that the second review estimated for a bare Q of 20. The resistance is the typical value at every corner. A scratch run at ss and 125 C gave 1.72 times the channel resistance, which this bench does not carry.

### Bias resistor noise

`tclsh bench/segment_gains.tcl typical build/bench/segment_gains 0.3 0.0 0.6` moves each segment's tap by plus and minus 20 mV through a source in series with its two bias resistors, in a copy of the netlist, and measures the frequency after the gates settle. Each bias resistor moves only its own side's varactor, so it counts with half its segment's gain. Each ladder resistor and the switch move every tap at once, by R_below / R_total, less one for the taps above it, so their noise is summed through that transfer with the gains' signs. The bias networks' corners are 19 MHz and up, so nothing is filtered at 1 MHz.

| Tune | K0 | K1 | K2 | K3 (MHz/V) | Tuning slope (MHz/V) | Phase noise at 1 MHz from the bias network (dBc/Hz) |
|---|---|---|---|---|---|---|
| 0.0 V (1721 MHz) | -228.1 | -31.0 | -9.9 | -17.1 | 323.3 | -123.5 |
| 0.3 V (1836 MHz) | -40.6 | -85.1 | -92.7 | -135.3 | 403.2 | -122.4 |
| 0.6 V (1973 MHz) | 4.5 | 0.6 | -42.2 | -300.2 | 392.3 | -121.4 |

At tune 0.3 V the largest terms are the ladder's top resistor (-128.1 dBc/Hz), its bottom resistor (-129.7) and the small segments' bias resistors (-133.6 to -134.3 each). By hand for the top resistor, 463 ohm, which moves the taps by 0.280, 0.445, 0.594 and 0.713 of its noise: the gains sum to 201 MHz/V, so S_f = (201e6)^2 x 4kT x 463 ohm = 0.309 Hz^2/Hz and L = 10 log10(0.309 / (2 x 1e12)) = -128.1 dBc/Hz, as printed. For one small-segment resistor, 2476 ohm at K2 / 2 = 46.3 MHz/V, 0.088 Hz^2/Hz gives -133.6 dBc/Hz, as printed.

The bias network alone therefore gives about -122 dBc/Hz at 1 MHz, 3 dB short of the stretch row's -125 dBc/Hz before the tank's own noise is added. Lower ladder and bias resistances would cut it but cost supply current, which is already at 3.64 mA of 4 mA at fast_cold, and tank Q. The noise bench adds these sources to its printed figure on the extracted vco (section Phase noise), and the stretch row stays unmet.

### Oxide

Every gate rests at its tap and carries the tank swing through its coupling capacitor. Two benches print each gate's peak against body (vss), against the channel (gate above tune) and tune's peak above the gate, and they answer different questions.

- The core bench (`make bench`) starts with the tail already on. Its settled figures, over the run after the gate bias has settled, are the steady stress at every tuning point. Its whole-run figures overstate the stress at turn-on, because the tank's common mode stands at one pair Vgs from the first time point, so the full swing arrives while the gates still rise from vss and nothing moves them toward their taps.
- The vco bench (signoff's, `bench/vco.tcl`) runs the real enable sequence, at tune 0 and 1.2 V, at every corner and mismatch sample. When the tail starts, the tank's common mode rises by one pair Vgs and the coupling capacitors pass that step to the gates, which moves them toward their taps (finding 20). It prints every gate's three figures over the whole run from the en edge, the worst of each kind, the largest figure with its gate, and the number of gates with a figure above the 1.32 V rating. These are the turn-on figures of the design.

The core bench (`make bench`):

| Corner | Gate above tune at 0 V | Gate above body, worst tune | Tune above gate at 1.2 V | Tune above gate, whole run | Rating |
|---|---|---|---|---|---|
| typical | 1.045 V | 1.126 V | 1.178 V | 1.456 V | 1.32 V |
| slow_hot | 0.867 V | 0.937 V | 1.113 V | 1.300 V | 1.32 V |
| fast_cold | 1.183 V | 1.293 V | 1.174 V | 1.475 V | 1.32 V |

The vco bench, over the whole run from the en edge and both ends of the tune range (`signoff sim signoff/vco.toml vco --schematic` for the corners and their eight samples, `make vco-crossings` for the crossings), on the schematic with the core bench's ladder and the 25.2 um fixed capacitor:

| Run | Gate above body | Gate above tune | Tune above gate | Largest in eight samples | Gates above 1.32 V |
|---|---|---|---|---|---|
| typical | 1.134 V | 1.047 V | 1.280 V | 1.278 V | 0 |
| slow_hot | 0.945 V | 0.872 V | 1.234 V | 1.234 V | 0 |
| fast_cold | 1.305 V | 1.183 V | 1.299 V | 1.318 V | 0 |
| ss, -40 C, 1.08 V | 0.965 V | 0.895 V | 1.240 V | | 0 |
| ff, 125 C, 1.08 V | 1.076 V | 0.975 V | 1.234 V | | 0 |
| tt, wcs passives, ind_q 7 | 1.082 V | 1.000 V | 1.253 V | | 0 |
| tt, bcs passives, ind_q 13 | 1.163 V | 1.068 V | 1.283 V | | 0 |

Every figure is within 1.32 V. The largest is 1.318 V, the top gate (gp3 or gn3) against body at fast_cold and tune 1.2 V in one sample, only 2 mV inside the rating (1.316 V with C2 at 32 um); the first mismatch draw, before the schematic was split into subcells, gave 1.314 V there. Tune above the lowest gate (gp0, gn0) at tune 1.2 V is the figure that turn-on raises: by 102, 121 and 125 mV over the core bench's settled figure at typical, slow_hot and fast_cold, against 187 to 301 mV in the core bench's own whole run. With the vco's tank replaced by the extracted tank cell the largest figure was 1.296 V (fast_cold, `make vco-extracted-tank`). On the extracted vco with its own ladder the largest figure is 1.289 V (fast_cold, 1.296 V in the samples), and 1.246 V at the crossings (section The vco after extraction).

The first run of these figures, with the lowest ladder resistor at 3.25 um, put tune 1.326 V above gp0 and gn0 at fast_cold, two gates above the rating. We tried five changes in scratch copies of the generators, each run through the vco bench at the three corners and the ff, 125 C, 1.08 V crossing (attempts 10 to 14 below). A smaller precharge capacitor C2 takes out most of the tail's overshoot at fast_cold, but it slows the tail at typical and slow_hot and costs start-up time. A smaller bias resistor on the lowest segment did not help. Lengthening the lowest ladder resistor from 3.25 to 4.0 um lifts the lowest tap from 0.242 to 0.280 of vddc, which keeps the lowest gates about 30 mV higher at fast_cold and widens the band margin at every corner, because the lowest segment then inverts further at the bottom of the band. It also lifts the top tap from 0.698 to 0.713 of vddc, so the top gate's peak against body rose from 1.288 to 1.304 V at fast_cold. We kept 4.0 um.

The ladder draws 0.60 mA, about a sixth of the core current. Raising all its resistors by 1.5 or 2 times, with the lowest one raised with them (attempt 14), saves 0.22 or 0.34 mA at fast_cold, but the gates settle up to 7 and 12 ns later, the bias network's phase noise at tune 0.3 V rises from -122.4 to -121.7 and -121.0 dBc/Hz (`bench/segment_gains.tcl` at typical), and tune above the lowest gate at fast_cold rises by 3 and 6 mV. Each setting costs the stretch row and a turn-on figure, so the ladder keeps its current.

The vco bench reads the frequency only after the slowest segment's gate bias has settled within 5 mV, and it printed a settling time and a frequency in every run. On the extracted vco the latest is 53.6 ns after the en edge (a slow_hot sample, tune 0 V, 51.9 ns nominal), which leaves 20.4 ns, about 33 periods at 1.64 GHz, to read it. No run reads the frequency before the gates have settled.

## Review limits

- Finding 16: the top tap was lowered from 0.78 to 0.70 of vddc, so the top gate peaked at 1.274 V at fast_cold in the core bench. The longer lowest ladder resistor of finding 20's mend put it at 0.713 of vddc, and the top gate peaks at 1.293 V there in the core bench. The vco's ladder keeps the top tap at 0.711 of vddc, and on the extracted vco the largest gate figure from the en edge is 1.289 V (1.296 V in the samples).
- Finding 17: one core transient of 75 ns at typical and tune 0.6 V took 5.39 s and 4.44 s in two runs under `taskset -c 0,1` with nothing else running (`time taskset -c 0,1 ngspice -b typical.tune0.60.sp` in `build/bench/vco_core/typical`, with the series resistors). The whole core bench, 39 such runs two at a time, adds about 3 minutes to CI. The clean CI run took 3 min 39 s under `taskset -c 0,1` with the core bench, and 9 min 28 s once signoff's vco bench and the two faults were added. Four segments stay.
- Finding 18: the noise sum above.
- Finding 19: the ladder is switched by en. By hand, for the ladder before its lowest resistor was lengthened and with the gate capacitances of the typical operating point at tune 0 V (coupling plus varactor, 2.82, 1.07, 1.10 and 3.29 pF, from `bench/segment_gains.tcl`), the Elmore delay through the ladder is 4.8 ns to tap 1 and 4.6 ns to tap 3, and the bias resistors add 2.7 and 3.0 ns. A 0.5 V step at tap 1 then comes within 5 mV in 4.6 time constants (34 ns), and the 0.84 V step at tap 3 in 5.1 (39 ns). With its own ladder the core bench gives 44.7 ns at typical and 47.3 ns at slow_hot, and 47.0 ns at typical with the tail off (`tclsh bench/vco_core.tcl -corners tests/cases/corners_nostart.toml nostart build/study/settle_nostart 0.0`), so the oscillation does not slow it. The gates need not settle inside the start-up window (finding 21), only before the frequency is read, which every vco bench run does (section Oxide). The en-low current is the vco bench's figure, 0.094 uA at worst (slow_hot) on the schematic, and on the extracted vco within the operating point's tolerance (section The vco after extraction).
- Finding 20: the turn-on stress is the vco bench's, from the en edge (section Oxide), at the three corners, their eight samples each and the four crossings, the ff, 125 C, 1.08 V one among them. The ladder stays switched by en, and no weak always-on ladder was built. Tune stood 1.326 V above the lowest gates at fast_cold before the mend, and the largest figure is now 1.318 V.
- Finding 21: the swing is not held back until the gates settle. The start-up row counts from the en edge to 90 % of the settled amplitude while the gates still rise (23.7 ns at slow_hot in the vco bench), and the frequency is read after the gates have settled (at most 53.6 ns after the edge on the extracted vco).

## What we tried

All runs below are from scratch copies of the bench with the sizes changed, at the three corners, on 0.1 V steps unless stated.

| Attempt | Change | Result |
|---|---|---|
| 1 | Four equal 100 um segments, taps 0.45 to 0.78 V fixed, 21 kohm bias resistors, 80 um pair, 1:40 tail | typical 1756 to 2038 MHz, gain 500 to 590 MHz/V in the band |
| 2 | Segments 150, 50, 50, 150 um, taps 0.25 to 0.78 V | gain 328 to 382 MHz/V, but 4 MHz margin at fast_cold and 16 MHz at slow_hot |
| 3 | Larger banks (190, 60, 60, 190 um and similar) with fixed taps | gain 455 to 517 MHz/V, the whole band 50 to 80 MHz too high |
| 4 | Taps as fractions of vddc | the corners draw together, margins near 50 MHz at 393 to 464 MHz/V |
| 5 | The real ladder, 5 and 15 um bias resistors | gates settled in 50 to 54 ns, so the resistors went to 1.5 and 4.6 um and the ladder to 1.9 kohm (36 ns, 12 % less amplitude) |
| 6 | 80 um pair, 1:40 tail, with all losses | slow_hot, tune 0 V: 0.124 V amplitude, start-up 63 ns, loop gain 1.04 |
| 7 | 120 um pair with a 1:50 tail, 160 um with 1:50, 120 um with 1:40 and doubled bias resistors | slow_hot amplitude 0.328, 0.341, 0.269 V; the last settles in 55 ns. 120 um with 1:50 chosen |
| 8 | Top tap 0.78 to 0.70 of vddc | top gate at fast_cold from 1.345 V to 1.274 V |
| 9 | Fixed capacitor 26.3 to 26.5 um | margins 50, 53 and 67 MHz, the core's present fixed capacitor |

Attempts 10 to 14 changed the vco's generators in scratch copies and ran the vco bench (`study/vco_runs.tcl`) at the three corners and the ff, 125 C, 1.08 V crossing, from the design with the lowest ladder resistor at 3.25 um, which gave tune 1.326 V above the lowest gates at fast_cold and start-up 23.2 ns at slow_hot. Figures are the worst over both ends of the tune range.

| Attempt | Change | Result |
|---|---|---|
| 10 | Precharge capacitor C2 32 to 28 um | fast_cold overshoot 1.5 to 1.1 times, tune above gate 1.304 V; but the tail reaches 90 % after 11.9 ns at typical and 16.1 ns at slow_hot, and start-up at slow_hot grows to 41.4 ns |
| 11 | C2 30 um | fast_cold 1.315 V; start-up at slow_hot 35.4 ns |
| 12 | Lowest segment's bias resistors 1.5 to 1.0 um | fast_cold 1.328 V; slow_hot swing 0.605 against 0.633 Vpp |
| 13 | Lowest ladder resistor 3.25 to 3.6, 3.8 and 4.0 um | fast_cold tune above gate 1.312, 1.305 and 1.298 V, gate above body 1.295, 1.300 and 1.304 V, band margin 32.0, 35.0 and 37.9 MHz; 4.0 um chosen |
| 14 | Whole ladder 1.5 and 2 times, lowest resistor 6.0 and 8.0 um | core current at fast_cold 3.41 and 3.29 mA against 3.64 mA, settling at slow_hot 53.0 and 58.0 ns against 46.5 ns, tune above gate at fast_cold 1.301 and 1.304 V, bias-network phase noise at tune 0.3 V -121.7 and -121.0 dBc/Hz against -122.4; not kept |

## The vco on the schematic

`xschem/vco.sch` places the cells from which the vco is laid out, and `xschem/vco.tcl` writes it, with the schematics and symbols of its own subcells, from the sizes in `xschem/vco_sizes.tcl`. Each subcell's schematic is drawn with its devices in the circuit's shape, joined by wires, and labels only for supplies, bodies and the nets that cross between groups.

| Instance | Cell | Contents |
|---|---|---|
| Xpair | vco_pair | cross-coupled pair M1, M2, reference diode M3 and tail M4 |
| Xbias | vco_bias | en switch M8, pull-up M9, precharge C2, inverter M6, M7, ladder switch M5 and ladder Rl0 to Rl4 |
| Xtank | prim_tank | the spiral, the varactor banks with their coupling capacitors and bias resistors, and the fixed capacitor C1 |
| Xbuffer | vco_buffer | buffer pair M14, M15, degeneration R3, R4, tail mirror M10, M12, M13, coupling C3, C4, gate bias R1, R2 and divider M11, R5, R6 |
| Xpadp, Xpadn | analog_pad | outp and outn, each with its dantenna and dpantenna (`doc/analog_pad.md`) |

The bench finds the varactor gates and the tail in whatever subcell holds them (`vco::paths`). Split from the single schematic with the same devices, the vco gives the same nominal figures at the three corners to the last printed digit. The mismatch samples differ slightly, because signoff draws them for devices that now have other names: the largest core current over the samples came to 3.674 mA against 3.689 mA.

| Port | Meaning |
|---|---|
| vddc | core supply: tail, reference, bias ladder, enable |
| vddb | buffer bias supply; the buffer's drain current comes through the pads |
| vss | ground |
| tune | tuning voltage, 0 to 1.2 V |
| en | enable, 1.2 V logic |
| iref | reference current sink, 50 uA nominal |
| outp, outn | buffer drains, to the output pads |

tankp and tankn are named nets of the cell, and the bench probes and kicks them there.

| Device | Size | Role |
|---|---|---|
| M8 | sg13_lv_nmos 4 um / 0.13 um in two fingers | en switch in the reference branch |
| M9 | sg13_lv_pmos 2.4 um / 0.13 um in two fingers | holds the mirror gate at vddc with en low |
| C2 | cap_cmim 33.5 um square | precharge of the mirror gate from enb, grown from 32 um with the buffer's 20 um M10 on pgate and to 33.5 um on the extracted vco |
| M6, M7 | 10 um / 0.13 um each | inverter for enb, which drives the ladder switch and C2 |
| M10, M12 | sg13_lv_pmos 20 um / 0.5 um in four fingers on vddb, sg13_lv_nmos 10 um / 0.3 um diode in two fingers | 125 uA, 2.5 times the reference, for the buffer's tail |
| M13 | sg13_lv_nmos 800 um / 0.3 um in 160 fingers of 5 um | buffer tail, 1:80, 10 mA nominal |
| M11, R5, R6 | 2.4 um switch in two fingers, rppd 2.5 and 33.2 um | gate bias of the buffer, 0.86 of vddb, off with en low |
| C3, C4 | cap_cmim 40 um square | tank to buffer gate |
| R1, R2 | rppd 19.4 um (about 10 kohm) | buffer gate bias resistors |
| M14, M15 | sg13_lv_nmos 120 um / 0.13 um in 24 fingers of 5 um | buffer pair, drains on outp and outn |
| R3, R4 | rppd 40 um wide, 0.5 um long (about 5 ohm) | source degeneration |
| dantenna, dpantenna in each analog_pad | 40 um by 1.1 um each | pad to vss, and pad to vddb |
| C1 | cap_cmim 24.3 um square | fixed tank capacitor, trimmed on the extracted vco (26.5 um in the core bench's cell) |
| Rl0 to Rl4 | rppd 2 um wide, 6.76, 1.11, 0.955, 0.965 and 3.3 um long | gate-bias ladder, taps at 0.460, 0.550, 0.630 and 0.711 of vddc by hand (section Gate-bias taps) |

The buffer's input replaces the 100 fF estimate that the core bench puts on each tank node, which first brought the fixed capacitor to 26.2 um. The extracted tank cell then showed the band 33 to 64 MHz lower than the schematic (below), so the fixed capacitor went to 25.2 um, which centred the band for the extracted tank. The trims on the extracted vco have set it since (section The vco after extraction). The pads' diodes grew from the first 3 um squares to the analog pad's 40 um by 1.1 um stripes, which add about 16 fF more to each pad as the kit models them and lowered the pad swing by about 1.5 %.

### Gate-bias taps

The vco's ladder puts the taps at 0.461, 0.551, 0.632 and 0.713 of vddc (operating point of the noise bench's centre run at typical on the extracted vco; 0.460, 0.550, 0.630 and 0.711 by hand from 130 ohm/um and 35 ohm of ends for a 2 um rppd and 111 ohm for the switch). The whole ladder is 1988 ohm with the switch, as before, so it still draws 0.60 mA at 1.2 V.

A segment whose tap lies little above the varactor's threshold is only partly inverted at tune 0 V, and least with slow transistors at a low supply and -40 C. Its share of the bottom of the band then follows the threshold, and bcs passives, which take 10 % off the fixed and coupling capacitors, raise the bottom at the same crossing. With the lowest tap at 0.46 of vddc (0.50 V at 1.08 V) every segment is driven well past the threshold at tune 0 V, so the bottom of the band depends much less on it: slow transistors raise it by 21.8 MHz against typical ones, both with bcs passives and ind_q 13 at 27 C and 1.2 V (bias_scale 0.9 and 1.0, section The vco after extraction, crossing table). The top tap stays at 0.71 of vddc for the gate oxide (section Oxide).

The steps now lie closer together in tune, so the in-band gain is higher: 668, 617 and 643 MHz/V at the band centre at typical, slow_hot and fast_cold (noise bench, section Phase noise), against the 500 MHz/V target of the core study. The lower gates have further to rise after the en edge, and the slowest settles within 5 mV 51.9 ns after it at slow_hot (section Oxide).

### Enable

With en low the reference branch is open, M9 holds the mirror gate at vddc, the ladder switch is off, and the buffer's bias divider is open. When en rises, enb falls and C2 pulls the mirror gate down toward its operating point, so the tail need not wait for 50 uA to charge about 3.6 pF of gate. The pull is a fixed share of vdd, while the gate's operating point moves with the corner, so the tail overshoots at fast_cold (1.51 times its settled current at the peak, 1.49 to 1.54 in the samples) and comes up without overshoot at slow_hot.

The buffer's mirror M10 puts 20 um of gate on pgate, against 8 um before the buffer's present sizes (section Buffer). With C2 at 32 um the tail then reached 90 % at slow_hot in 3.04 ns, against 0.96 ns before. Scratch runs at slow_hot undid one change at a time. M10 at 8 um gave 0.948 ns, M9 at its earlier 2 um in one finger gave the same 3.04 ns, and M8 in one finger 3.27 ns, so M10's gate slowed the tail and the two-finger M8 and M9 did not. C2 therefore grew from 32 to 32.5 um, which gives the vco figures below. The tail now reaches 90 % at slow_hot in 0.93 ns (0.87 to 1.19 ns in the samples) and in 5.4 and 6.0 ns at the ss and ff crossings, 4.0 ns inside our 10 ns target. A 33 um C2 gave 0.715 ns at slow_hot, but its nominal run at fast_cold put the largest gate figure at 1.308 V. The samples at 32.5 um lie up to 13 mV above their nominal run, so at 33 um they would come over the 1.32 V rating. The 33 um runs had no mismatch samples. An earlier sweep of C2 from 25 to 45 um, before the buffer's present sizes, left slow_hot at 70 to 80 % after 10 ns with 25 and 28 um, and pushed fast_cold to 2.4 times its current with 38 um and slow_hot to 1.8 times with 45 um.

### Buffer

The pair runs in class A from a 10 mA tail, with its gates AC-coupled from the tank and biased at 0.86 of vddb. For 0.5 Vpp across the pads each drain swings 5 mA peak to peak into 50 ohm. The first sizes (40 um pair, 1:160 tail, gate bias from a replica diode stack under a PMOS mirror) left that mirror and the tail in triode at slow_hot and gave 0.33 to 0.43 Vpp. A resistor divider for the gate bias, a 120 um pair, a 1:200 tail at 0.3 um and 40 um coupling capacitors gave 0.60 Vpp. The degeneration is light (5 ohm, gm Rs about 0.15), because 21 ohm gave only 0.51 Vpp at slow_hot. At typical and fast_cold the tank swing drives the pair beyond class A, which shows in the harmonics below.

For the layout the tail became 1:80 in fingers of 5 um (still 800 um by 0.3 um), fed 125 uA by a 20 um M10, and the pair 24 fingers of 5 um, so that the tail folds into three rows and each strap over the pair carries at most 2 mA (`doc/vco_layout.md`). The 1:200 tail in 2 um fingers would have needed rows of 100 fingers. The pad swing at slow_hot moved from 0.619 to 0.609 Vpp, and the start-up there grew from 23.7 to 26.7 ns, because M10's larger gate slowed the tail (section Enable). With C2 grown to 32.5 um the start-up there is 23.7 ns again. The nominal slow_hot run starts more slowly than any of its eight samples (15.9 to 20.0 ns), because the nominal circuit is symmetric and grows from the 0.1 mV kick alone, while each sample's mismatch adds its own imbalance.

### Buffer input

`make buffer-input` (`study/buffer_input.tcl`) drives the two tank ports of vco_buffer in antiphase at 1.85 GHz, with the core's reference diode on pgate, enb low and the pads loaded as in the vco bench, and reads each port's load as a capacitance and a parallel resistance to ground. The two ports give the same figures. On the schematic and on signoff's extraction of the cell:

| Corner | Schematic (fF) | Schematic (kohm) | Extracted (fF) | Extracted (kohm) |
|---|---|---|---|---|
| typical | 190.7 | 6.28 | 257.6 | 4.99 |
| slow_hot | 172.4 | 7.13 | 239.8 | 5.60 |
| fast_cold | 208.3 | 5.65 | 273.4 | 4.55 |

The core bench sized the tank with 100 fF of estimated buffer, pad and wiring load on each node, and the vco on the schematic carries the buffer itself, 172 to 208 fF a node, with the fixed capacitor trimmed to 25.2 um for it and the extracted tank. The extraction adds about 67 fF a node: 23 fF from each gate node to vss, mostly the coupling capacitor's bottom plate (`doc/vco_layout.md`), the gate-to-drain and source-to-drain lines, whose coupling the pair's gain multiplies, and 3.7 fF of top plate on the tank node itself. Against about 3.6 pF on each tank node that lowers the frequency by about 0.9 %, some 17 MHz, which widens the bottom margin at fast_cold and narrows the top one. The whole vco after extraction will set the fixed capacitor for sign-off. The parallel resistance is the buffer's loss: at worst 4.55 kohm a node, beside the tank's own Rp/2 of 165 to 307 ohm a node, some 4 to 7 % of the tank's loss.

A rough hand figure for the schematic at typical: the gate side of each coupling capacitor holds two thirds of 120 um by 0.13 um of gate at about 15 fF/um2, 156 fF, less the degeneration's share (1/(1 + gm Rs), about 0.87), so 136 fF, plus some 36 fF of gate-drain overlap times one plus the gain to the drain of about 1.5, 90 fF: about 226 fF, or 206 fF through the 2.4 pF capacitor, 8 % above the simulated 190.7 fF. The study itself reads back a stand-in of known loads (200 fF and 5 kohm on one port, 150 fF and 8 kohm on the other) within 0.1 fF and 1 ohm (tests/buffer_input.tcl).

### The vco bench

signoff runs `tclsh bench/vco.tcl` as the command of [[bench]] vco, on the cell netlist it supplies. The script adds the varactors' series resistance and a 0 V source in the tail's drain to that netlist, and takes the testbench's lines from xschem's netlist of `xschem/tb/vco_tb.sch` (supplies from {vdd}, reference and en from 1 ns, 100 fF of estimated pad metal on each pad, and each pad into 50 ohm through a bias tee of 100 nH and 100 pF from vdd). It runs three transients with one thread each:

1. 40 ns without a kick, which gives the en-low currents at t = 0 and the time at which the tail first reaches 90 % of its settled current.
2. 75 ns at tune 0 V and at 1.2 V, with a differential kick of 1 uA for 0.1 ns (about 0.06 mV) at that time.

Start-up counts from the en edge to 90 % of the settled tank amplitude, frequency is taken after the gate bias has settled, and the core current, the buffer's current (buffer_current_ma, the mean current of both pads' feed, for the width of the buffer's lines) and the pad swing and harmonics come from the last 10 ns. Each gate's peaks over the whole run from the en edge are printed beside them (section Oxide). The band margin uses the two ends, because the tuning curve rises monotonically (core bench table above). Where a run gives no figure (no oscillation), the script prints a note and no number, and signoff then finds the figure missing.

`signoff sim signoff/vco.toml vco --schematic` (nominal runs, and eight mismatch samples at each corner), with the core bench's ladder, the 25.2 um fixed capacitor and C2 at 32.5 um, before the trims on the extracted vco:

| Figure | typical | slow_hot | fast_cold | Row |
|---|---|---|---|---|
| Bottom, top (MHz) | 1749.7, 2077.8 | 1709.0, 2007.4 | 1762.8, 2121.1 | |
| band_margin_mhz | 50.3 | 91.0 | 37.2 | at least 0 |
| core_current_ma | 3.196 | 2.780 | 3.636 | at most 4 |
| buffer_current_ma (largest of the samples) | 9.381 (9.394) | 7.316 (7.335) | 11.49 (11.50) | |
| core_current_ma, eight samples | 3.171 to 3.228 | 2.765 to 2.810 | 3.608 to 3.673 | at most 4 |
| pad_swing_vpp | 0.997 | 0.609 | 1.264 | at least 0.5 |
| startup_ns | 8.6 | 23.7 | 4.9 | at most 50 |
| Tank amplitude at tune 0 V (V) | 0.586 | 0.335 | 0.713 | |
| Tail to 90 % (ns) | 0.36 | 0.93 (up to 1.19 in the samples) | 0.24 | 10, our target (mirror precharge) |
| Gate bias settled (ns) | 41.3 | 46.5 | 38.7 | |
| Largest gate figure from the en edge (V) | 1.280 | 1.234 | 1.305 (1.318 in the samples) | 1.32, the rating |
| en-low current, vddc / vddb (uA) | 0.0032 / 0.0002 | 0.094 / 0.0052 | 0.0021 / 0.00005 | under 1, our target |
| Second, third harmonic at outp, worst end (dBc) | -19.9, -19.0 | -22.7, -25.8 | -18.7, -18.3 | paper: -22 |

All four rows are met on the schematic at the three corners. The smallest margins are 37.2 MHz on the band at fast_cold, 0.109 Vpp on the swing and 26.3 ns on start-up at slow_hot, and 0.327 mA on the current at fast_cold. The harmonics at one pad miss the paper's -22 dBc at typical and fast_cold by up to 4 dB, where the buffer leaves class A. No row limits them, and more degeneration would cost the slow_hot swing.

With the tank replaced by our extraction of prim_tank (`make vco-extracted-tank`, that is `tclsh study/vco_runs.tcl -tank extracted build/study/vco_xtank`, nominal runs, the rest of the vco still the schematic), with the same earlier sizes:

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| Bottom, top (MHz) | 1714.5, 2009.5 | 1673.6, 1942.4 | 1729.3, 2050.1 |
| band_margin_mhz | 85.5 | 42.4 | 70.7 |
| pad_swing_vpp | 0.996 | 0.592 | 1.264 |
| startup_ns | 6.9 | 22.7 | 3.8 |

With the tank and every drawn subcell (vco_pair, vco_bias, vco_buffer, the two analog_pad cells) replaced by our extractions (`make vco-extracted-cells`, that is `tclsh study/vco_runs.tcl -tank extracted -subcells extracted build/study/vco_xcells`, nominal runs; the top cell's own wiring is still the schematic's, because the top cell was not drawn yet), with the same earlier sizes:

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| Bottom, top (MHz) | 1692.1, 1974.1 | 1651.7, 1908.5 | 1707.7, 2014.4 |
| band_margin_mhz | 74.1 | 8.5 | 92.3 |
| core_current_ma | 3.196 | 2.777 | 3.637 |
| buffer_current_ma | 9.338 | 7.270 | 11.46 |
| pad_swing_vpp | 0.986 | 0.562 | 1.261 |
| startup_ns | 8.8 | 31.2 | 4.5 |
| Tail to 90 % (ns) | 0.43 | 11.5 | 0.26 |
| Largest gate figure (V) | 1.255 | 1.227 | 1.287 |

Against the extracted tank alone the extracted subcells lower the band by 22 to 36 MHz, most at the top, where the tank holds least capacitance: the buffer's extraction adds about 67 fF a node (section Buffer input), and the pair's and the bias cell's lines add more. At slow_hot the top of the band keeps only 8.5 MHz, so the fixed capacitor has to shrink once the whole vco is extracted. At slow_hot the tail takes 11.5 ns to reach 90 %, beyond our 10 ns target, and start-up 31.2 ns. The extracted lines on pgate (the bias cell's pgate bus, the precharge capacitor's lead and the pair's reference collector) slow the precharge as M10's gate did on the schematic, so C2 has to be set again on the extracted vco, where fast_cold's largest gate figure (1.287 V) leaves room for a larger one. Both trims wait for the top cell, whose own wiring adds to these figures. A first sweep on the same netlist, each capacitor's w and l edited in a copy (scratch runs under `taskset -c 2-5`, nominal, the extracted parasitics beside the two capacitors left as they were), shows where the trims will land. Shrinking the fixed capacitor to 24.0 um balances the limits at 60.2 MHz (fast_cold, bottom), 71.8 MHz (typical) and 67.9 MHz (slow_hot, top), where 23.5 um gives 46.7 MHz at fast_cold and 24.5 um 42.9 MHz at slow_hot. With 24.0 um, C2 at 33.0, 33.5 and 34.0 um brings the slow_hot tail to 9.17, 6.23 and 2.11 ns and its start-up to 26.0, 24.9 and 24.0 ns, while fast_cold's tail peaks at 1.37, 1.43 and 1.50 times its settled current and its largest gate figure rises to 1.296, 1.297 and 1.299 V, nominal, some 20 mV inside the rating before the samples' spread of about 13 mV. One 75 ns transient of this netlist at typical and tune 0.6 V (the typical tune0 deck of the run, with tune set to 0.6 V, `ngspice -b` under `taskset -c 0,1`) took 9.0 s and 6.8 s.

The drawn vco on our extraction, and the trims of the fixed capacitor and C2 made on it, are in section The vco after extraction.

At the first four crossings (`make vco-crossings`, the same bench with signoff's form of header, nominal runs), on the schematic and with the extracted tank (`tclsh study/vco_runs.tcl -corners study/crossings.toml -tank extracted build/study/vco_xtank_crossings`), with the same earlier sizes:

| Crossing | Bottom, top (MHz) | band_margin_mhz | with the extracted tank | pad_swing_vpp | startup_ns | Tail to 90 % (ns) |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, wcs, ind_q 7 | 1744.8, 2018.9 | 55.2 | 52.4 | 0.693 | 17.3 | 5.39 |
| ff, 125 C, 1.08 V, bcs, ind_q 13 | 1765.7, 2108.3 | 34.3 | 68.2 | 1.116 | 16.0 | 5.99 |
| tt, wcs passives, ind_q 7 | 1686.6, 2008.6 | 108.6 | 44.1 | 0.861 | 9.8 | 0.34 |
| tt, bcs passives, ind_q 13 | 1804.7, 2145.7 | -4.7 | 32.3 | 1.048 | 8.3 | 0.43 |

The schematic misses the bottom of the band by 4.7 MHz at typical transistors with bcs passives and ind_q 13, because the fixed capacitor allows for the tank's extracted capacitance. With the extracted tank (fixed capacitor off the centre lane) that crossing keeps 32.3 MHz, the smallest margin of the four. The crossings on the extracted vco with the present sizes are in section The vco after extraction.

### Faults

`tests/faults/half_tail.patch` halves the core's tail device and `tests/faults/half_buffer_tail.patch` the buffer's, each in `xschem/vco_sizes.tcl` and in the schematics written from it. On the schematic at the three corners (`signoff sim signoff/vco.toml vco --schematic --samples 0` in a patched copy):

| Fault | typical | slow_hot | fast_cold |
|---|---|---|---|
| half_tail, pad_swing_vpp | 0.586 | 0.0000006 (no start) | 0.998 |
| half_buffer_tail, pad_swing_vpp | 0.548 | 0.387 | 0.692 |

Both fail pad_swing at slow_hot, and `signoff run` counts both as caught. At typical and fast_cold the design still meets the row with either tail halved, which `signoff/pending` lists. These figures are the schematic's before the trims; the faults now run on the extracted vco (section The vco after extraction).

## The vco after extraction

signoff judges the rows on our extraction of the drawn vco (`make extract`, `build/extracted/vco.spice`, doc/vco_layout.md). The extraction's wiring lowers the band, so the fixed capacitor C1 and the precharge capacitor C2 are trimmed on it, each trial in a copy of the project with the layout and the extraction rebuilt. C2 is 33.5 um, with which the slow_hot tail reaches 90 % in 6.6 ns (8.1 ns in the samples), inside our 10 ns target. C1 is 24.3 um, which leaves about equal margins at the two crossings that bound the band: 27.9 MHz at the bottom with slow transistors and bcs passives at -40 C and 1.08 V, and 31.0 MHz at the top with fast transistors and wcs passives at 125 C and 1.32 V (crossing table below).

The schematic is not trimmed on its own. With the present sizes it keeps 43.9 MHz of band at fast_cold, and its largest gate figure there is 1.307 V, above the extracted vco's, because its pgate node lacks the extracted wiring that slows the precharge. The schematic is not the signed-off view.

The figures of the three views at the present sizes, nominal runs. The schematic and the schematic with the extracted tank come from `tclsh study/vco_runs.tcl FOLDER` and `tclsh study/vco_runs.tcl -tank extracted FOLDER`, the three corners a run, each run on one core under `taskset`. The extracted vco's come from `make test` (`signoff run signoff/vco.toml`, the spec check), which also ran eight mismatch samples at each corner:

| Figure | Corner | Schematic | Extracted tank | Extracted vco |
|---|---|---|---|---|
| Bottom, top (MHz) | typical | 1737.2, 2127.0 | 1703.7, 2054.1 | 1680.3, 2014.2 |
| | slow_hot | 1701.2, 2060.1 | 1667.4, 1990.4 | 1644.3, 1951.6 |
| | fast_cold | 1756.1, 2166.7 | 1723.7, 2091.3 | 1700.8, 2051.1 |
| band_margin_mhz | typical | 62.8 | 96.3 | 114.2 (113.7 to 114.9 in the samples) |
| | slow_hot | 98.8 | 90.4 | 51.6 (51.2 to 52.7) |
| | fast_cold | 43.9 | 76.3 | 99.2 (98.1 to 99.7) |
| core_current_ma | typical | 3.196 | 3.196 | 3.196 (3.161 to 3.221) |
| | slow_hot | 2.783 | 2.783 | 2.779 (2.751 to 2.798) |
| | fast_cold | 3.638 | 3.638 | 3.638 (3.596 to 3.669) |
| pad_swing_vpp | typical | 1.010 | 1.007 | 0.996 (0.974 to 1.037) |
| | slow_hot | 0.616 | 0.599 | 0.566 (0.549 to 0.585) |
| | fast_cold | 1.282 | 1.280 | 1.275 (1.249 to 1.331) |
| startup_ns | typical | 7.7 | 6.0 | 7.0 (5.9 to 7.3) |
| | slow_hot | 19.9 | 18.1 | 25.4 (20.5 to 29.0) |
| | fast_cold | 4.4 | 3.2 | 3.9 (3.3 to 4.5) |
| Tail to 90 % (ns) | typical | 0.35 | 0.35 | 0.44 |
| | slow_hot | 0.68 | 0.64 | 6.57 (4.62 to 8.12) |
| | fast_cold | 0.23 | 0.23 | 0.27 |
| Largest gate figure (V) | typical | 1.244 | 1.236 | 1.236 (1.236) |
| | slow_hot | 1.235 | 1.229 | 1.229 (1.229) |
| | fast_cold | 1.307 | 1.297 | 1.289 (1.296) |
| buffer_current_ma | fast_cold | 11.50 | 11.51 | 11.47 (12.03) |

All four rows are met on the extracted vco at the three corners and in every sample. The smallest margins are 51.6 MHz on the band (slow_hot, top of the band), 0.066 Vpp on the swing (0.049 Vpp in a sample) and 24.6 ns on start-up (21.0 ns in a sample) at slow_hot, and 0.331 mA on the current in fast_cold's sample 8. No gate passes the 1.32 V rating in any run. The swing at slow_hot is least at the bottom of the band, where the spiral's fixed series resistance leaves the tank the least Rp. The extracted tank and the schematic still have the fixed capacitor of the extracted vco, so their bands sit 23 to 116 MHz higher. The buffer draws up to 12.03 mA (fast_cold, sample 4), just over the 12 mA its lines are drawn for (`signoff/pending`, plan:case:buffer_lines). The currents with en low read up to 0.54 uA on the extracted vco against some 3 nA on the schematic, and change sign between runs of the same netlist. They are the operating point's tolerance, not a leak: the same typical deck run by hand as an operating point, first with ngspice's defaults and then again with reltol 1e-6, abstol 1e-15 and vntol 1e-9, read 477 nA and then 3.4 nA from vddc (a tight operating point alone did not converge; these two runs were made with the earlier ladder and fixed capacitor). The bench does not run that second operating point yet (`signoff/pending`, plan:case:en_low_tolerance).

The vco bench also runs on the extracted vco at the crossings of `study/crossings.toml` (nominal runs). `make vco-extracted-crossings` runs them one after another with `tclsh study/vco_runs.tcl -corners study/crossings.toml -vco extracted`, and the figures below come from that command, two crossings at a time, one a core. The first four cross supply and temperature, and passives against typical transistors. The other seven put slow transistors against bcs passives, whose spreads both raise the bottom of the band, and fast transistors against wcs passives, whose spreads both lower its top. Each pairs ind_q and bias_scale with its passives as the corners do.

| Crossing | Bottom, top (MHz) | band_margin_mhz | core_current_ma | pad_swing_vpp | startup_ns | Tail to 90 % (ns) | Largest gate figure (V) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, wcs, ind_q 7 | 1647.9, 1960.1 | 60.1 | 2.770 | 0.670 | 15.7 | 11.7 | 1.234 |
| ff, 125 C, 1.08 V, bcs, ind_q 13 | 1712.3, 2041.8 | 87.7 | 3.435 | 1.113 | 9.1 | 6.77 | 1.225 |
| tt, wcs passives, ind_q 7 | 1623.2, 1951.7 | 51.7 | 3.144 | 0.824 | 7.9 | 0.38 | 1.238 |
| tt, bcs passives, ind_q 13 | 1731.3, 2073.4 | 68.7 | 3.253 | 1.059 | 7.0 | 0.56 | 1.234 |
| ss, 27 C, 1.2 V, bcs, ind_q 13 | 1753.1, 2090.3 | 46.9 | 2.976 | 0.914 | 8.6 | 6.39 | 1.236 |
| ss, 27 C, 1.08 V, bcs, ind_q 13 | 1768.4, 2090.8 | 31.6 | 2.876 | 0.850 | 14.3 | 12.6 | 1.230 |
| ss, -40 C, 1.08 V, bcs, ind_q 13 | 1772.1, 2091.7 | 27.9 | 2.877 | 0.841 | 13.1 | 11.7 | 1.231 |
| ss, 125 C, 1.08 V, bcs, ind_q 13 | 1760.4, 2084.4 | 39.6 | 2.873 | 0.849 | 14.9 | 13.1 | 1.227 |
| ss, -40 C, 1.32 V, bcs, ind_q 13 | 1741.3, 2090.5 | 58.7 | 3.078 | 0.971 | 5.0 | 0.35 | 1.246 |
| ff, 125 C, 1.08 V, wcs, ind_q 7 | 1613.5, 1931.6 | 31.6 | 3.343 | 0.822 | 11.9 | 0.54 | 1.228 |
| ff, 125 C, 1.32 V, wcs, ind_q 7 | 1605.0, 1931.0 | 31.0 | 3.511 | 0.890 | 5.5 | 0.31 | 1.236 |

Every row's figure holds at the eleven crossings. The band's smallest margins are 27.9 MHz at its bottom, with slow transistors and bcs passives at -40 C and 1.08 V, and 31.0 MHz at its top, with fast transistors and wcs passives at 125 C and 1.32 V. Where slow transistors meet 1.08 V the tail takes 11.7 to 13.1 ns to reach 90 %, over our 10 ns target, which no row holds; start-up there is at most 15.7 ns.

### Faults on the extracted vco

Each fault's patch halves a tail in `xschem/vco_sizes.tcl` and in the schematics written from it, and vco_pair's and vco_buffer's scripts draw the halved tail from those sizes (doc/vco_layout.md), so the fault's build (`make schematic build/extracted/vco.spice`) re-extracts the vco with it. In `signoff run signoff/vco.toml` (`make test`):

| Fault | typical | slow_hot | fast_cold |
|---|---|---|---|
| half_tail, pad_swing_vpp | 0.532 | 0.0000013 (no start) | 0.935 |
| half_buffer_tail, pad_swing_vpp | 0.552 | 0.369 | 0.699 |

signoff counts both as caught at slow_hot. At typical and fast_cold the extracted vco still meets the swing row with either tail halved, which `signoff/pending` lists.

### Time

One 75 ns transient of the extracted vco at typical and tune 0.6 V (the typical tune 0 deck of a `signoff sim` run with tune set to 0.6 V, `ngspice -b` under `taskset -c 0,1`) took 11.0 s and 12.5 s, against 4.4 to 5.4 s for the core schematic. The half_buffer_tail fault took 98 s and 109 s whole (the patch, the rebuild and re-extraction of the vco in 10 s and 11 s, then pad_swing at the three corners) in two runs under `taskset -c 0,1`, each beside the half_tail fault: a `signoff run signoff/vco.toml --only faults` before the trims and the clean CI run. That whole run, on a clean clone with an empty HOME under `taskset -c 0,1`, took 16 min 13 s, of which the spec check took 484 s and the faults 110 s, inside our 30 min target.

### Capacitance that the layout adds

`make tank-share` (`tclsh study/tank_share.tcl build/extracted/vco.spice`) sums the extracted capacitors with one end on a tank node:

| Node | Total (fF) | To the other tank node | To the varactor gates | To every other net |
|---|---|---|---|---|
| tankp | 212.6 | 21.1 | 66.2 | 125.3 |
| tankn | 226.0 | 21.1 | 66.2 | 138.7 |

tankn carries 13.4 fF more than tankp, mostly the fixed capacitor's TopMetal1 bridge to tankn and its place left of the centre lane. The capacitance to the gates sits across the coupling capacitors, in series with the varactors. The whole effect of the layout, the devices' own extracted parasitics and the buffer's and gates' nets included, shows in the frequencies of the table above: with the same sizes, the schematic's band ends and the extracted vco's give the extracted tank 6.4 % more capacitance at the bottom of the band at typical (1 - (1680.3 / 1737.2)^2 of the extracted total) and 10.3 % at the top, where the varactors hold least.

### Areas

From signoff's figures in `signoff run signoff/vco.toml` (`make test`):

| Cell | Area (um2) |
|---|---|
| vco_pair | 1732.6 |
| vco_bias | 2824.1 |
| vco_buffer | 10328 |
| analog_pad (each) | 7679.3 |
| prim_tank (the tank as its own cell) | 132360 |
| vco, 265.74 by 769.23 um | 204415 |

The spiral and the varactor array take most of the vco. `make views` draws the picture below with KLayout (`layout/views.py`), with the subcells named.

![The vco top cell](views/vco.png)

## Phase noise

signoff runs `tclsh bench/noise.tcl` as the command of [[bench]] noise, on our flat extraction of the vco, once at each corner. The bench finds the devices it needs by their nets, as the vco bench does, and every netlist it runs carries the varactors' series resistance (`bench/varactor.tcl`). It evaluates equation (2) of "A 1.8 GHz SiGe HBT VCO using 0.5 um BiCMOS Process",

    L(fm) = 10 log10{ (f0 / (2 Q fm))^2 [F k T / (2 P) (1 + fc / fm)] + 1/2 (Kvco Vm / (2 fm))^2 }

at fm = 1 MHz with tune at the band centre, and the stretch row phase_noise judges pn_1mhz_dbc against -125 dBc/Hz.

### Method

Every transient starts from the operating point with en and the reference current already on, kicks the tank with 100 uA for 0.1 ns and runs 45 ns. Its figures come from the last 10 ns, and a run whose gate bias has not settled within 5 mV before that window gives none. The gates settle 29.4 to 32.3 ns into these runs at the band centre (the loss budget's transients below), the latest 2.7 ns before the window at typical. Starting with en on saves the 45 ns that the ladder needs after the en edge, so each run is 45 ns long against the vco bench's 75 ns.

- Band centre. A secant search on tune starts at 0.35 V and stops within 2 MHz of 1850 MHz. It took three transients at each corner. kvco_hz_per_v is the slope from the centre run to the nearest other run of the search.
- Amplitude and power. The centre run gives the differential tank amplitude V (half of peak to peak) and the core's DC power, vdd times the mean vddc current with the reference and the ladder included. The tank power is P = V^2 / (2 Rp).
- Tank. An AC run drives the tank nodes with a differential current at the centre tune. The pair's cross-coupling is broken there. Each gate of the pair follows its tank node through 1 H and is grounded through 1 F, so the operating point stays the oscillator's and the pair drives the tank as a transconductor without feedback. A copy of each pair device keeps its gate on the tank and its drain on a DC copy of the other tank node, so the tank still carries the pair's gate capacitance and its doubled gate-drain capacitance, while the copy's current goes into the copy's source. f0 is where Im Z changes sign and Rp = Re Z(f0). Q is taken from the slope of the phase at f0, Q = (f0 / 2) |d(phase)/df|, because Leeson's (f0 / (2 Q fm))^2 is that slope. The -3 dB width (q_3db) agrees within 0.3 %.
- Noise factor. A .noise run of the same circuit gives the differential noise voltage density S_v at f0. The noise current at the tank nodes is S_v / Rp^2 (noise_density_a2_per_hz), and F = S_v / (4 k T Rp) against the tank's own 4 k T / Rp. Every source of the extraction counts: the pair, the spiral's series loss, the bias resistors, the varactors' series resistance, the buffer's input and the pads' load. The bench writes each source's share at f0 to `contributors.txt` in the run's folder. At typical the pair gives 65 % (its channel 49 %, its induced gate noise 15 %), the spiral 20 % and the eight bias resistors 10 %.
- Flicker corner. A second .noise run from 1 kHz to 1 GHz gives each pair device's flicker share and the rest of its total. Both reach the tank by one path, so their ratio is the device's own, and they meet at pair_flicker_corner_hz. fc is where the pair's flicker current meets the whole white current at the tank, that is the pair's corner times the pair's share of the white noise at f0 (flicker_corner_hz).
- Bias network. As `bench/segment_gains.tcl` does on the core schematic, the bench moves each segment's tap by 20 mV through a source in series with its two bias resistors (found by the nets gpN, gnN and tapN) and reads the frequency against the centre run. It steps up only, which halves those runs against segment_gains' plus and minus. The ladder is found from tap0 up to the switch on vddc by its nets, and its resistances, the switch's conductance and the gate capacitances come from the AC run's operating point. Every bias and ladder resistor's noise is summed through its segments' gains as segment_gains sums it, with each path's low-pass: (Rb + Rtap) Cg for a bias resistor, and the tap's two branches for a ladder resistor, whose taps add as phasors. The low-pass takes 0.003 to 0.009 dB at 1 MHz. The sum S_f (frequency_noise_hz2) gives Vm = sqrt(S_f) / Kvco, which is the paper's "total amplitude of all low frequency noise sources in V/sqrt(Hz)". The bench prints each source in segment_gains' form, S_f / (2 fm^2) (rl4_dbc and so on).
- Figures of merit. fom_dbc = L - 20 log10(f0 / fm) + 10 log10(P_dc / 1 mW) with the row's L and the core's DC power, and fom_paper_dbc is the same from the paper's -110 dBc/Hz at 100 kHz from 1.8 GHz with 16 mA at 3 V.

In equation (2) f0 is the centre run's frequency. The AC run's f0 lies 5.3 MHz above it at typical, 13.5 MHz at slow_hot and 24.8 MHz at fast_cold. We did not examine that difference further.

### Equation (2) and Leeson's form

Equation (2) as printed gives each of its terms 6.02 dB less than the usual forms. Its tank term has F k T / (2 P) where Leeson's form has 2 F k T / P, and its bias term is 1/2 (Kvco Vm / (2 fm))^2 where narrowband FM with Vm in V/sqrt(Hz) gives S_f / (2 fm^2) = 1/2 (Kvco Vm / fm)^2, the form of segment_gains. The bench prints pn_1mhz_dbc and its two terms from equation (2), as the specification asks, and pn_classic_1mhz_dbc with its terms from the usual forms beside them. The trnoise runs below agree with the usual form within 1.3 dB and lie 4.7 to 5.9 dB above equation (2).

### Figures

`signoff run signoff/vco.toml` (`make test`, the spec check's noise bench, nominal runs):

| Figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| tune_v, freq_mhz (centre run) | 0.4041, 1850.12 | 0.4159, 1851.47 | 0.4522, 1848.14 |
| kvco_hz_per_v | 6.683e8 | 6.174e8 | 6.426e8 |
| k0 to k3 (MHz/V) | -161.72, -88.20, -98.86, -261.11 | -48.66, -68.02, -111.02, -353.61 | -190.69, -87.13, -90.25, -198.39 |
| f0_mhz (AC) | 1855.39 | 1864.92 | 1872.97 |
| rp_ohm | 259.98 | 217.01 | 295.01 |
| q (q_3db) | 5.364 (5.375) | 4.368 (4.378) | 6.077 (6.089) |
| tank_amplitude_v | 0.5952 | 0.3797 | 0.6981 |
| power_w | 6.813e-4 | 3.321e-4 | 8.259e-4 |
| core_power_mw | 3.838 | 3.007 | 4.802 |
| noise_density_a2_per_hz | 1.688e-22 | 2.178e-22 | 1.362e-22 |
| noise_factor | 2.648 | 2.150 | 3.121 |
| pair_noise_share | 0.654 | 0.558 | 0.715 |
| pair_flicker_corner_hz | 8.62e6 | 7.72e6 | 9.31e6 |
| flicker_corner_hz | 5.64e6 | 4.31e6 | 6.65e6 |
| frequency_noise_hz2 | 3.274 | 5.066 | 1.94 |
| Largest bias source, S_f / (2 fm^2) (dBc/Hz) | rl4, -122.8 | rl4, -121.1 | rl4, -125.1 |
| vm (V/sqrt(Hz)) | 2.708e-9 | 3.645e-9 | 2.167e-9 |
| pn_tank_1mhz_dbc | -117.99 | -113.72 | -119.68 |
| pn_tank_white_1mhz_dbc (fc = 0) | -126.21 | -120.98 | -128.52 |
| pn_bias_1mhz_dbc | -123.88 | -121.98 | -126.15 |
| pn_1mhz_dbc (row: at most -125) | -116.99 | -113.12 | -118.80 |
| pn_classic_1mhz_dbc (tank, bias) | -110.97 (-111.97, -117.86) | -107.10 (-107.70, -115.96) | -112.78 (-113.66, -120.13) |
| fom_dbc | -176.50 | -173.69 | -177.32 |
| fom_paper_dbc | -178.29 | -178.29 | -178.29 |

The stretch row is missed at every corner, by 11.9 dB at slow_hot, where the swing is smallest and the top segment's gain largest. Without the flicker term equation (2) would give -121.88, -118.44 and -124.16 dBc/Hz, so the row would still be missed at every corner. The tank term is the larger at every corner. The bias network's term is 4.5 dB above its figure on the core schematic (segment_gains, -122.4 dBc/Hz in the usual form at tune 0.3 V, against -117.86 here at typical), because the vco's taps put the steps of more segments inside the band (section Gate-bias taps); the ladder's top and bottom resistors lead it. The flicker factor (1 + fc / fm) adds 7.3 to 8.8 dB to the tank term.

### Hand check

From the printed typical figures, f0 = 1850.12 MHz, q = 5.364, power_w = 6.813e-4, noise_factor = 2.6481, flicker_corner_hz = 5.635e6 and T = 300.15 K:

- (f0 / (2 Q fm))^2 = (1850.12 / 10.728)^2 = 29741, or 44.73 dB.
- F k T / (2 P) = 2.6481 x 1.3806e-23 x 300.15 / 1.3626e-3 = 8.054e-18, or -170.94 dB.
- 1 + fc / fm = 6.635, or 8.22 dB.
- The tank term is 44.73 - 170.94 + 8.22 = -117.99 dBc/Hz, as printed.
- With kvco_hz_per_v = 6.683e8 and vm = 2.708e-9, 1/2 (Kvco Vm / (2 fm))^2 = 1/2 (9.049e-7)^2 = 4.094e-13, or -123.88 dBc/Hz, as printed.
- Their sum, 1.589e-12 + 4.094e-13 = 1.999e-12, is -116.99 dBc/Hz, as printed.

`tests/noise.tcl` holds four more cases of equation (2) worked out apart from the bench, one 0.155 dB past the row's -125 dBc/Hz and one 0.097 dB inside it.

### Transient noise

`study/noise_trnoise.tcl` (outside CI) simulates the same quantity a second way at typical. It runs the bench's search and tank runs, then puts a trnoise current source across the tank sized to the bench's noise current (1.688e-22 A^2/Hz, 2.055 uA rms at a sample every 20 ps), and runs 3 us of the extracted vco at the centre tune. A second 3 us run has the source at zero. From 100 ns on, each cycle's frequency from the rising zero crossings of the differential tank voltage (5362 cycles) goes through Welch's method (segments of 1024 cycles, halves overlapping, Hann window, 1.8 MHz bins). White frequency noise S_f averaged over 2 to 20 MHz gives L(1 MHz) = S_f / (2 fm^2). The first bin is left out, because the run without noise holds a settling residual there (0.63 Hz^2/Hz).

`tclsh study/noise_trnoise.tcl FOLDER 3`, three studies side by side on two cores each (`taskset -c 0,1`, `2,3` and `4,5`), because ngspice's trnoise does not repeat its draws from one run to the next:

| Run | S_f, 2 to 20 MHz (Hz^2/Hz) | L(1 MHz) (dBc/Hz) |
|---|---|---|
| trnoise, first run | 1.419 | -121.49 |
| trnoise, second run | 1.672 | -120.78 |
| trnoise, third run | 1.847 | -120.35 |
| trnoise, mean of the three | 1.646 | -120.85 |
| source at zero (the simulator's own floor) | 0.0055 | -145.57 |
| bench, Leeson's 2 F k T / P, fc = 0 | | -120.19 |
| bench, equation (2), fc = 0 (pn_tank_white_1mhz_dbc) | | -126.21 |

The bins of a run scatter by some 40 % about its mean, and the first run reads high below 8 MHz while the third reads low there. The mean of the three runs in each bin lies between 1.40 and 1.90 Hz^2/Hz without a trend, so the frequency noise is white from 3.6 to 19.9 MHz as far as three runs show, as it should be for white noise in the tank. The transient agrees with Leeson's 2 F k T / P within 1.3 dB (0.7 dB for the mean of the three) and not with equation (2)'s F k T / (2 P). This checks the white tank term (F, Q, Rp, P and their sizing) and not the flicker corner or the bias network, because the source is white and the gates' resistors make no noise in a transient. The two 3 us transients of a study, side by side on one core each, took 671 to 785 s in earlier runs, and a whole study took 709 to 826 s then and 645 to 662 s in these three.

### Loss budget of the tank

`make loss-budget` (`tclsh study/loss_budget.tcl FOLDER CORNER TUNE` at each corner's band-centre tune from the noise bench) takes the noise bench's AC run of the tank, with the pair's loop broken, and repeats it with one group of elements made lossless at a time: the spiral without its series and substrate resistance, the varactors without the series resistance that the benches add, the eight gate-bias resistors replaced by 1 H chokes (which keep the gates' DC bias and take no conductance at f0), every cap_cmim without its 55 mohm, and the buffer's two gate-bias resistors replaced by chokes. A group's share is the conductance 1 / Rp that it takes away. Its whole run gives the noise bench's Rp and Q to the last digit.

| Share of the tank's conductance at f0 | typical | slow_hot | fast_cold |
|---|---|---|---|
| Tune, f0 | 0.4041 V, 1855.41 MHz | 0.4159 V, 1864.90 MHz | 0.4522 V, 1872.97 MHz |
| Rp, Q | 259.98 ohm, 5.364 | 217.01 ohm, 4.368 | 295.01 ohm, 6.077 |
| Spiral | 0.541 | 0.632 | 0.465 |
| Gate-bias resistors through the coupling capacitors | 0.265 | 0.226 | 0.302 |
| Varactors' series resistance | 0.030 | 0.015 | 0.042 |
| Buffer's gate-bias resistors | 0.011 | 0.008 | 0.013 |
| MIM capacitors | 0.002 | 0.002 | 0.002 |
| Sum of the groups | 0.849 | 0.883 | 0.825 |
| Rest (the pair's output conductance, the tail, the buffer's input, the pads, the substrate under the wiring) | 0.151 | 0.117 | 0.176 |

The shares are taken one at a time, so their sum is a check and not an identity; the rest is what no group holds. By hand, the spiral's series resistance alone at typical is 2 x 2 pi x 1.85 GHz x 2.033 nH / 10 = 4.726 ohm, which at f0 = 1855.41 MHz (omega L = 47.40 ohm for 4.066 nH) is 47.40^2 / 4.726 = 475.4 ohm across the tank, 2.104 mS, or 0.547 of the tank's 3.846 mS, against the study's 0.541 for the series and substrate loss together. Besides the spiral, only the gate-bias resistors take more than a tenth, 23 to 30 % of the conductance. Made lossless, they would raise Q from 5.36 to 7.30 and Rp by 36 % at typical (4.37 to 5.64 and 29 % at slow_hot); with the tail's current fixed the swing would grow about as Rp, which we did not simulate. They were shortened to 1.5 and 4.6 um (902 and 2476 ohm) so that the gates settle soon after the en edge (section What we tried, attempt 5). Longer resistors load the tank less, since each reaches it through a coupling capacitor of about 0.8 or 2.4 pF, but make more noise at the gates and settle more slowly, so we ran the cheapest mend once, every gate-bias resistor twice as long (the loss-budget study's second AC and transient runs, and `make noise-mend`, which runs the noise bench with them):

| Bias resistors twice as long | typical | slow_hot | fast_cold |
|---|---|---|---|
| Rp, Q (AC) | 296.59 ohm, 6.123 | 242.84 ohm, 4.891 | 342.49 ohm, 7.060 |
| Tank amplitude, design to mend (transient, V) | 0.595 to none | 0.380 to 0.457 | 0.698 to 0.754 |
| Gates settled from the start of a run with en on (ns) | 32.3 to 36.4 | 30.0 to 34.7 | 29.4 to 33.4 |
| pn_tank_1mhz_dbc, design to mend | -117.99 to none | -113.72 to none | -119.68 to -120.34 |
| pn_bias_1mhz_dbc, design to mend | -123.88 to none | -121.98 to none | -126.15 to -125.69 |
| pn_1mhz_dbc, design to mend | -116.99 to none | -113.12 to none | -118.80 to -119.23 |

The runs window their figures from 35 ns, so a run whose gates settle later gives none. With the mend the gates settle at 36.4 ns in the loss budget's typical transient, and in the noise bench's first search run at 37.1 ns (typical) and 35.0 ns (slow_hot), so the noise bench gives the mend's figures at fast_cold alone. There doubling the resistors gains 0.4 dB of phase noise and 8 % of swing (20 % at slow_hot), and costs about 4 ns of gate settling and 0.5 dB on the bias network's term. It does not bring the stretch row within reach, and we have not adopted it: the vco's rows, the gate oxide figures and the settling within the vco bench's window would all have to be run again with it. The tank's loss is mostly the spiral's, whose Q is the corner's ind_q, so a better stretch figure needs a higher-Q spiral or more tank swing (more core current, against the 4 mA row) more than a change of the bias network.

### What is estimated or left out

- The flicker corner is Leeson's reading, the pair's own corner weighted by its share of the white noise. A cross-coupled pair with a symmetric waveform turns much less of its flicker noise into phase noise, so the true 1/f^3 corner lies lower and pn_1mhz_dbc is pessimistic by up to the 7.3 to 8.8 dB of the flicker factor. No simulation here gives the true corner. The tail's flicker noise reaches the tank only in common mode, which the linear runs do not turn into phase, so it is left out.
- F is taken at the oscillator's DC operating point, with the pair at its balanced gm. Over a cycle the pair switches and gives less noise than at balance, so F, which the pair dominates, is likely high.
- Vm is the bias network only. The tune line's own noise is not in it, because the tune voltage comes from off chip.
- The varactors' series resistance is the typical value at every corner, as in the other benches.
- The segment gains step one way only (20 mV up), and Kvco is a secant over 26.8 mV at typical, 31.4 mV at slow_hot and 29.3 mV at fast_cold, which enters only the printed kvco_hz_per_v and vm, not their product.
- Every node carries 1e12 ohm to ground (.option rshunt), because a node that only capacitors reach left ngspice's operating point with en high to its slow transient op (5 min 45 s against 0.5 s).

### Time

The bench at one corner, at typical with the environment that signoff sets (a scratch runner that sets it as `study/noise_mend.tcl` does, without the change), took 52.7 s and 46.8 s in two runs under `taskset -c 6,7` before it entered CI, and 60.8 s and 52.5 s in two runs under `taskset -c 0,1` after the first clean CI run with it. The clean CI run with it, on a clean clone with an empty HOME under `taskset -c 0,1`, took 19 min 23 s, of which the spec check took 630 s and the faults 118 s. Each 45 ns transient takes about 5.7 s, and the AC and .noise runs about 0.4 s each. Each corner needs seven transients, three for the search and four for the segment gains. The three corners in one `signoff sim` took 1 min 46 s, with signoff running corners side by side on the two cores (2 min 36 s of user time).

## The tank cell after extraction

prim_tank is the tank as it sits in the vco: spiral_4n1 with the varactor array below it (the study's four segments a side, `doc/primitives.md`) and the vco's fixed capacitor below the array (24.3 um, `fixed` in `xschem/vco_sizes.tcl`), left of the centre lane, its bottom plate bridged to tankn on TopMetal1 so that the lane stays free for the vco's lines. The array's tank buses on TopMetal2 rise to the spiral's leads, and its vss spines to the spiral's ring. It passes signoff's drc, lvs (through the kit's KLayout deck, because of the spiral) and pex on our own extraction (`make extract`), 132360 um2. Moving the fixed capacitor off the lane lowered the extracted tank's band by 1.2 to 1.9 MHz when it was 25.2 um (the tankp bus now runs over the bridge on tankn).

`make tank-ac` runs the cell alone at typical with the taps at the vco's operating point (0.4608, 0.5513, 0.6317 and 0.7127 of 1.2 V, from the noise bench's centre run at typical), the centre tap held at 0.511 V and the varactors' series resistance in both netlists, and drives it with a differential AC current. f0 is where the impedance's imaginary part crosses zero and Q is f0 over the -3 dB width:

| Tune | f0 schematic (MHz) | f0 extracted (MHz) | Shift (MHz) | Q schematic | Q extracted |
|---|---|---|---|---|---|
| 0 V | 1830 | 1792 | -38.5 | 6.54 | 6.55 |
| 0.6 V | 2279 | 2192 | -87.9 | 6.28 | 6.37 |
| 1.2 V | 2306 | 2214 | -91.7 | 6.25 | 6.34 |

The tank alone resonates higher than in the vco, where the pair and the buffer add capacitance, so the shifts in the vco are smaller. The rest of this section was run with the core bench's ladder. With the vco's own tank replaced by the extracted cell (first with the 26.2 um fixed capacitor) the bottom of the band moved down by 32 to 33 MHz and the top by 58 to 64 MHz at the three corners. That is more than half of the margins of the schematic at the time (55.8 MHz at the bottom, 50.8 MHz at the top), so the study went back to its sizes. The top moves more than the bottom because Magic adds about 46 fF to each large segment's gate node (29 fF to vss and 17 fF to tune), which shortens the tuning range. We took the fixed capacitor down to 25.2 um, which balanced the margins with the extracted tank at 42.9 MHz (slow_hot, top) and 59.3 MHz (fast_cold, bottom) with the ladder of that time, and updated the vco tables above. With the present buffer and the fixed capacitor moved off the centre lane, they were 42.4 and 70.7 MHz. The core bench's tables keep the core's own 26.5 um and its 100 fF estimates.

Three findings from the extraction changed the flow:

- Magic writes a finger row as one finger repeated with M=68. The kit's model counts each as its own device and gives it about 1 fF a finger more capacitance than one device with ng=68: 616 fF against 549 fF at tune 0 and 289 fF against 222 fF at 1.2 V for the 170 um varactor (`study/varactor_forms.sp`, `make study`). Our extraction therefore writes such a row as one device of n fingers (`beltank::fold_fingers`), as the schematic does. Before that the tank's top shifted by 121 to 127 MHz.
- ext2spice marks nets without diffusion '**FLOATING', which ngspice cannot read, so our extraction drops that mark.
- The gate of each segment sits on the MIM's top plate and the tank on its bottom plate, so that the bottom plate's larger capacitance to the substrate loads the tank, where the fixed capacitor absorbs it. In the runs where we tried it (both before the folding), the tank's own shift grew by about 6 MHz at each tune against the gate on the bottom plate (-60 against -53 MHz at 0 V, -127 against -121 MHz at 1.2 V), because the tank nodes gained more than the gates lost. We kept it, because a fixed load on the tank can be trimmed and a load on the gates cannot.
