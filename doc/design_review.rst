Design review
=============

Findings 1 to 12 come from the design review of our architecture ("Design review of the architecture"). Findings 13 to 15 come from a second reading of it and were not simulated by their author. Findings 16 to 19 come from the review of the distributed gate bias ("Review of the tank change"), and findings 20 to 24 from the review of the vco layout and the gate bias's second pass ("Review of the vco layout and the gate bias's second pass"). The last column names the test or run that covers each finding, or says plainly that it is not built yet. Every finding that is not covered has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A complementary core with a PMOS tail leaves the tail in triode at slow_hot and cannot start at tune 0 V.
     - high
     - NMOS-only pair, PMOS tail into the centre tap of the three-terminal spiral.
     - On the schematic. ``bench/loop_gain.tcl`` gives the tail 0.578 V source-drain (Vdsat 0.288 V) and 2.235 mA at slow_hot and tune 0 V, and ``make bench`` starts the core there in 12.6 ns. At the ss, -40 C, 1.08 V crossing (``study/crossings.toml``) it starts in 6.4 ns (``doc/vco_design.md``). signoff's vco bench, with the enable, starts the extracted vco in 23.9 ns at slow_hot and in 14.9 ns at that crossing (``doc/vco_design.md``, section The vco after extraction).
   * - 2
     - sg13_hv_svaricap stops a transient above about 52 C, so every slow_hot run would be void.
     - high
     - The SVaricap is not used. The varactors are inversion-mode sg13_lv_nmos or sg13_lv_pmos banks.
     - On the schematic. ``make bench`` runs the core with its sg13_lv_nmos banks at slow_hot (125 C) and tune 1.2 V to 75 ns, 1953.6 MHz, and at every other tuning point.
   * - 3
     - With SVaricap units and a large core the band misses 1.80 to 1.90 GHz at the corners.
     - high
     - Smaller NMOS-only core, AC-coupled MOS varactors, a band budget with buffer, pads and wiring included.
     - On the extracted vco. ``make bench`` covers 1.80 to 1.90 GHz on the core schematic with 79.5, 53.6 and 60.9 MHz of margin at typical, slow_hot and fast_cold. signoff's vco bench covers it on our extraction of the drawn vco, with the fixed capacitor trimmed there, with 114.2, 51.6 and 99.2 MHz (``make test``), and the eleven crossings of ``study/crossings.toml`` with 27.9 MHz or more (``make vco-extracted-crossings``, ``doc/vco_design.md``).
   * - 4
     - A buffer that switches fully still gives 0.71 to 0.76 Vpp with half the core tail, so the half-tail fault is not caught.
     - high
     - Degenerated class-A buffer, the patch run on the schematic at all corners first, a second fault that halves the buffer tail. A fault the design still passes stays listed.
     - On the schematic. The buffer is a degenerated class-A pair, and ``tests/faults/half_tail.patch`` and ``half_buffer_tail.patch`` are [[fault]] entries that ``signoff run`` counts as caught: both fail pad_swing at slow_hot (no start, and 0.387 Vpp). At typical and fast_cold the design still meets the row with either tail halved (0.548 to 0.998 Vpp), which ``signoff/pending`` lists. The layout run is not built yet.
   * - 5
     - Under a layout fault a testbench can probe only nets labelled in the top cell.
     - medium
     - tankp and tankn are labelled on metal in the vco top cell.
     - Not built yet. The half-tail fault run on the layout will cover it.
   * - 6
     - The mux misses 50 ohm at slow_hot with 160/480 um gates, a coarse sweep hides the peak, and the cold crossing is far off.
     - high
     - Gates of 200/600 um or more, input steps of 10 mV or less, a boosted gate or a listed miss at ss, -40 C, 1.08 V.
     - On the extracted mux, with the cold crossing listed. Gates of 200/600 um; ``bench/mux.tcl`` steps the input by 5 mV and meets 50 ohm after extraction with wire resistance, 38.76 ohm at worst (slow_hot, 0.545 V), 31.24 ohm on the schematic (``doc/tg_mux.md``). At ss, -40 C, 1.08 V the schematic reads 215.03 ohm (``study/mux_crossing.tcl``); no mend is built and ``signoff/pending`` lists the miss.
   * - 7
     - Start-up counted from the enable edge includes 32 ns of mirror turn-on, and a kick at the edge decays before the core has gain.
     - medium
     - Mirror gate precharged from en so the tail settles within 10 ns at slow_hot. The kick comes when the tail reaches 90 %.
     - On the schematic. C2 precharges the mirror gate from enb, and the tail reaches 90 % in 0.93 ns at slow_hot (1.19 ns at worst over the mismatch samples, 5.99 ns at the ff, 125 C, 1.08 V crossing). The vco bench measures that time in a first run and kicks the tank at it. On the extracted vco, with C2 trimmed to 33.5 um, the tail reaches 90 % in 6.49 ns at slow_hot (8.31 ns at worst over the samples) and start-up is 23.9 ns there, in the clean CI run. At the ss, -40 C, 1.08 V crossing the extracted tail takes 11.4 ns, over the 10 ns, which no row holds (``doc/vco_design.md``).
   * - 8
     - A guard-ring check that accepts any enclosing ring of the right type misses a removed inner ring.
     - medium
     - The innermost ring of each device must be closed, of its type, and enclose no device of the other type.
     - On every layout. ``checks/guard_ring.py`` judges each MOS device's innermost closed ring in ``make check``, and its tests include the inner ring removed while an outer ring of the right type stays (``tests/guard_ring.tcl``, ``doc/checks.md``). The fault missing_guard_ring removes the ring around the vco's core pair, and signoff's faults check counts it caught when the check names that device.
   * - 9
     - CI time exceeds 60 minutes with full mismatch, finger-by-finger extraction and two ngspice threads.
     - high
     - Mismatch only on core_current, merged fingers, one ngspice thread a run, the whole signoff run timed on two cores.
     - Partly. The clean CI run with the core bench, signoff's vco bench on the schematic (three corners, eight mismatch samples each, both faults at three corners, one ngspice thread a run), the pad bench, the tank and pad cells and our own rule checks took 9 min 19 s under ``taskset -c 0,1`` on the schematic. With the rows judged on the extracted vco (three corners, eight samples each) and both faults rebuilding and re-extracting it, the clean CI run took 16 min 13 s under ``taskset -c 0,1``, of which the spec check took 484 s and the faults 110 s.
   * - 10
     - Rp falls with the square of frequency, to 0.86 of its value at the bottom of the band.
     - medium
     - The pair is sized for start-up at slow_hot and tune 0 V.
     - Partly. The pair is now 120 um on a 1:50 tail. ``bench/loop_gain.tcl`` gives a loop gain of 1.31 at slow_hot and tune 0 V, at 1662 MHz where Rp is lowest, and ``make bench`` a start-up of 12.6 ns there. With the first 80 um pair and 1:40 tail the loop gain was 1.04 and start-up 63 ns. signoff's vco bench meets the startup row on the extracted vco with 23.9 ns at slow_hot, in the clean CI run.
   * - 11
     - Magic's generators for the SVaricap and the spiral give layouts that the kit's KLayout deck refuses.
     - high
     - Spirals come from the kit's KLayout PCells, read into Magic as readonly GDS. The MOS rows of the primitives are drawn from layers.
     - Partly. prim_spiral_2n9 and prim_spiral_5n3 are drawn from the kit's inductor3 PCell by ``layout/pcell.py`` and pass signoff's drc in CI, as do the four MOS sample cells. The PCell itself fails TM2.b with an odd number of turns, so ``beltank::spiral`` refuses odd counts (``doc/spiral.md``). The rppd resistors of the varactor array come from the kit's PCell the same way, because Magic's own leaves out EXTBlock. prim_varactor_array, prim_varactor_array_2 and prim_tank pass signoff's drc in CI.
   * - 12
     - Magic cannot extract a spiral cell, and signoff simulates only a netlist that the project gives.
     - high
     - ``make extract`` writes the project's own netlist with merged fingers and the spiral as a subcircuit of models/spiral.lib.
     - Partly. ``make extract`` (``extract/spiral_cell.tcl``) writes the own netlists of prim_spiral_2n9 and prim_spiral_5n3, with the spiral as inductor3 of ``models/spiral.lib`` and Magic's capacitance of its metal. Both pass signoff's lvs, through the kit's KLayout deck, and pex in CI. prim_tank, with its MOS varactors, MIM capacitors and rppd resistors beside the spiral, passes them too. Its extraction folds each finger row into one device of n fingers, because the kit's model gives M single fingers about 1 fF a finger more than ng fingers, and ``make tank-ac`` holds it against the schematic (``doc/vco_design.md``).
   * - 13
     - The noise of the varactor bias resistors modulates the frequency through the gate bias, about -116 dBc/Hz at 1 MHz with 10 kohm, and a phase-noise figure built only from the tank's noise current near f0 misses it.
     - medium
     - Rule for the tank: the study chooses the bank and bias resistor with this noise included, and the noise testbench adds the resistors' noise times the simulated gate-bias sensitivity to the printed phase noise.
     - On the extracted vco. ``bench/noise.tcl`` steps each segment's tap on the extraction, sums every gate-bias and ladder resistor's noise through the gains and the bias network's low-pass, and adds it to the printed phase noise as the Kvco Vm term of the paper's equation (2): -128.09 dBc/Hz at typical (-122.07 in the usual narrowband form, against segment_gains' -122.4 on the core schematic), with ``tests/noise.tcl`` and a hand check in ``doc/vco_design.md`` (section Phase noise).
   * - 14
     - Swing, start-up and phase noise are simulated with lossless varactors, so a varactor Q of 20 would drop the amplitude by about 10 % unseen, worst at mid-tune.
     - medium
     - Rule for the tank: the calculated channel and gate resistance is placed in series with each varactor in the netlists that the vco and noise testbenches run, and a mid-tune run is added.
     - On the extracted vco. ``bench/varactor.tcl`` places the calculated resistance in series with every varactor in each netlist that ``make bench``, the vco bench and the noise bench run, checked against the model's linear-region current by ``study/varactor_rs.sp``. The mid-tune run loses 1.3 % of amplitude to it, and the loss budget gives it 2 to 5 % of the tank's conductance at the band centre (``make loss-budget``, ``doc/vco_design.md``).
   * - 15
     - Varactor gates biased from vddc can see about 1.7 V peak across 1.2 V oxide at fast_cold and tune 0 V, which no row or testbench watches.
     - medium
     - Rule for the tank: gate bias and coupling ratio are chosen so that the peak gate-to-tune voltage stays within the device rating, and the vco testbench prints that peak at tune 0 V at every corner.
     - On the schematic. ``make bench`` prints the gate peaks at every tuning point and corner beside 1.32 V. Settled, tune 0 V gives 1.045, 0.867 and 1.183 V at typical, slow_hot and fast_cold. signoff's vco bench prints every gate's peaks from the en edge at both ends of the tune range, at every corner and mismatch sample, and ``make vco-crossings`` at the crossings. The largest is 1.318 V (``doc/vco_design.md``, section Oxide).
   * - 16
     - A gate tap near VDD plus the swing coupled through cap_cmim peaked at 1.63 V against the channel at fast_cold.
     - high
     - Every tap plus its coupled peak stays at or below 1.32 V against channel and body at fast_cold.
     - On the schematic. ``make bench`` prints the peaks at tune 0 and 1.2 V and every step between, at every corner. With the top tap at 0.713 of vddc the worst settled peak is 1.293 V at fast_cold. The turn-on figures are the vco bench's (finding 20).
   * - 17
     - Eight segments made the vco transients too slow for the CI budget.
     - high
     - At most four segments a side, each one merged device with one bias resistor, and one transient timed under ``taskset -c 0,1``.
     - Partly. Four segments, one device and one resistor each. One 75 ns core transient at typical took 4.4 to 5.4 s under ``taskset -c 0,1`` on the schematic with the series resistors, and the clean CI run with the core bench took 3 min 39 s. One 75 ns transient of the extracted vco took 11.0 and 12.5 s, and the clean CI run with the vco bench on the extracted vco 16 min 13 s (``doc/vco_design.md``, section Time).
   * - 18
     - The bias resistors' noise through the segments' gains gave about -114 dBc/Hz, while a bench that takes noise only at the tank would print about -127 dBc/Hz.
     - medium
     - The noise bench adds every bias and ladder resistor's noise, weighted by its segment's simulated gain, and checks the sum against a hand calculation.
     - On the extracted vco. ``bench/segment_gains.tcl`` gives the per-segment gains and the sum on the core schematic, -122.4 dBc/Hz at tune 0.3 V. ``bench/noise.tcl`` does the same on the extraction at every corner and adds it: in the usual form -122.07, -117.59 and -125.34 dBc/Hz at typical, slow_hot and fast_cold, below the tank's term at every corner. Its tests hold hand calculations, and ``doc/vco_design.md`` repeats the printed sum by hand.
   * - 19
     - A 98 kohm ladder drew 12.2 uA with en low, and the gates settled too slowly for the bench's window.
     - medium
     - The ladder is switched by en, the gate network settles well inside the start-up window, and the frequency is measured after it.
     - On the schematic. The ladder has its switch at the top, driven from en. Both benches print the settling time of every segment and measure the frequency only after it. The rule that the gates settle inside the start-up window was struck (finding 21). signoff's vco bench read the frequency after the gates settled in every run, at most 46.5 ns after the edge (slow_hot), and prints the en-low current, 0.094 uA at worst.
   * - 20
     - A weak always-on ladder holds the common-mode step on the gates for microseconds, and the core bench, which starts with the tail on, overstates the turn-on stress.
     - high
     - The ladder stays switched by en. The turn-on stress is the vco bench's, from the en edge, at every corner, sample and the ff, 125 C, 1.08 V crossing. A peak above 1.32 V is mended or listed.
     - On the schematic. signoff's vco bench prints every gate's peaks against body and channel from the en edge at tune 0 and 1.2 V, at the three corners with eight samples each (``signoff sim signoff/vco.toml vco --schematic``), and ``make vco-crossings`` at the four crossings. It first gave 1.326 V of tune above the lowest gates at fast_cold. Lengthening the lowest ladder resistor from 3.25 to 4.0 um, one of five changes tried, brought the largest figure to 1.314 V, 1.317 V once the schematic was split into subcells, 1.316 V with the buffer's present sizes and 1.318 V with the precharge capacitor C2 grown to 32.5 um, with no gate above the rating (``doc/vco_design.md``, section Oxide). The layout run is not built yet.
   * - 21
     - Holding the swing back until the gates settle breaks the start-up row at slow_hot.
     - high
     - Struck, with the rule that the gates settle before 90 % amplitude. The frequency is read only after they have settled.
     - On the schematic. The swing grows as soon as the tail is on, start-up from the en edge is 23.7 ns at slow_hot, and the frequency is read after the slowest gate has settled within 5 mV, at most 46.5 ns after the edge in every vco bench run.
   * - 22
     - The kit's dantenna and dpantenna models scale their series resistance with area, so the pad bench sees only a fraction of the junction capacitance, and diodes grown on its figure would add about 0.5 pF. No clamp from vddb to vss gives a positive zap from the pad to vss a path.
     - high
     - The diodes are sized on the junction alone, the pad bench prints both figures, and the ESD estimate names the missing clamp.
     - On the extracted analog_pad. The pad bench repeats every level with the diode models' series resistance set to 0 and prints added_cap_junction_ff beside the row's added_cap_ff. The diodes are 40 um by 1.1 um stripes: 144.7 fF with the junctions alone at worst (slow_hot) and 88.5 fF as modelled, held against hand sums in ``doc/analog_pad.md`` and in the bench's tests. The ESD estimate (some 2.8 kV HBM by perimeter) names the missing clamp, which ``signoff/pending`` lists, as it lists the rings that are not yet sized for the discharge current.
   * - 23
     - An extraction keeps the tied-off dummies of the pairs and mirrors, whose drain and source share a node, and a bench that takes every MOS with drain and source on one node as a varactor would count more than eight on the extracted vco, or, if loosened, miss a lost varactor.
     - medium
     - Varactors are found by drain and source on tune and the gate on a resistor of the same subcircuit.
     - On the extracted vco. ``bench/varactor.tcl`` finds them so, and tests/vco.tcl refuses a copy of the vco with one varactor deleted (7 of 8) and counts eight with tied-off dummies added on vss, vddc and tune, the forms that our extraction writes (``make extract`` of prim_tank, vco_pair and vco_buffer). On our extraction of the drawn vco, ``tests/extracted_vco.tcl`` (in ``make test``) finds exactly eight varactors, the tail and the gates, and refuses a copy of that netlist with one varactor deleted, and signoff's vco bench ran on it at every corner and sample of the clean CI run.
   * - 24
     - The CI line leaves out its costliest runs: the noise bench's long transient, the extracted vco's transients and a layout fault that rebuilds and re-extracts the vco.
     - medium
     - Each is timed under ``taskset -c 0,1`` before it enters CI; the noise transient runs outside CI.
     - On the extracted vco. One 75 ns transient of the extracted vco took 11.0 s and 12.5 s (typical, tune 0.6 V, ``ngspice -b`` under ``taskset -c 0,1``), and the half_buffer_tail fault, which rebuilds and re-extracts the vco, 98 s and 109 s whole in two runs. From them the vco bench's 81 transients come to some 8 min on two cores and the two faults to about 2 min; in the clean CI run the spec check took 484 s, the faults 110 s and the whole run 16 min 13 s (``doc/vco_design.md``, section Time). The noise bench's CI part took 60.8 s and 52.5 s at one corner under ``taskset -c 0,1``, and its trnoise transient, which runs outside CI, 671 to 785 s; with the noise bench the clean CI run took 19 min 23 s.
   * - 25
     - Slow transistors with bcs passives lift the band's bottom above 1.80 GHz (our crossings).
     - high
     - Lower taps raised to 0.46, 0.55 and 0.63 of vddc; C1 24.3 um.
     - Extracted vco: 27.9 MHz or more at eleven crossings (``make vco-extracted-crossings``).
