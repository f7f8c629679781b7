# VCO design notes

The VCO is a differential LC oscillator with an NMOS cross-coupled pair of sg13_lv_nmos, a sg13_lv_pmos tail into the centre tap of the kit's three-terminal spiral, a symmetric pair of inversion-mode MOS varactor banks, and a degenerated class-A buffer with open drains into the output pads. Only the core's sample cells exist so far (`doc/primitives.md`). The design study on the schematic comes next and will record its figures here with the runs that made them.

## Tank

The tank study must meet these rules as well as the band budget:

- The bias resistors of the varactor gates add frequency noise through the gate-bias sensitivity. The bank and resistor are chosen with that noise included, and the noise testbench adds the resistors' noise times the simulated sensitivity to the printed phase noise.
- The channel and gate resistance of the varactors, calculated by hand because PSP models none in this use, is placed in series with each varactor in every netlist that the vco and noise testbenches run. The vco testbench adds a run at mid-tune, where the varactor loss peaks.
- Gate bias and coupling ratio keep the peak gate-to-tune voltage of the varactors within the device rating. The vco testbench prints that peak at tune 0 V at every corner.

Each rule has a row in `signoff/pending` until the tank and its testbenches exist.
