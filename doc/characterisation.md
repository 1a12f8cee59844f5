# Characterisation

Each cell is characterised on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's combined model library and the process section of the corner. The corners are read from the locked specification, so a new corner there is characterised without a change here. One ngspice session covers one cell at one corner, because loading the models takes about 7 s. The sessions run in parallel up to the core count, one thread each, and `char/char.tcl` writes one Liberty file per corner from their logs.

## The session

The deck holds one copy of the cell for each load of its table and a sixth copy for leakage. The table has the kit's five slews (0.01 to 0.65 ns, 20 to 80 %) and five loads per drive, and every drive's loads include 3.4085 fF so that the datasheets quote table entries. Each slew is its own transient, with the sources altered in between. This took fewer time points than one transient over all 25 points and cut the session time by about half. A cell whose sequence holds more than 30 events a table point (dom_xor3_dr has 54, dom_maj3 22) runs each slew in a session of its own instead, the first one with the leakage, so that its five sessions share the cores. The decks with the most measures start first.

Every transient plays the same sequence, derived from the function in `gen/cells.tcl`:

| block | precharge phase | evaluate phase | measured |
|---|---|---|---|
| clock, for each minimal true vector and for every input high | inputs at that vector | CLK rises, Y rises | CLK to Y rise, then CLK to Y fall at the next precharge |
| data, for each input | the input low, its side state set | the input rises 2.5 ns after CLK | input to Y rise |
| idle | every input low | CLK rises, Y stays low | CLK pin energy and capacitance |
| closing | each input rises and falls alone | | input pin energy and capacitance |

A cell with two outputs (dom_xor3_dr) gets the clock and data blocks once for each output, each block measuring its own output and dynamic node, and one idle block. A dual-rail cell uses legal states only, with no pair high on both rails, in every block, every leakage state and every step of a precharge phase, where its inputs fall before any input rises. Its every-input-high state is not legal, and the fullest legal state that makes an output true is one of its minimal vectors, so it adds no block. dom_xor3_dr thus has four clock blocks and twelve data blocks for each output (each input has two side states that decide each output), 33 blocks in all against dom_maj3's eleven.

The inputs start at the first block's state, so the first evaluation starts from a settled precharge as sign-off's own runs do. Where a function has several side states for one arc, the Liberty entry is the slowest of them at each point. Evaluation is slowest through a single path, but precharge is slowest with every input high, because every internal node then hangs on the dynamic node. Without that block the CLK to Y fall of dom_ao21 and dom_maj3 came out 5 to 8 % faster than sign-off's own runs. Inputs change only while CLK is low, or rise during evaluate, as the precharge rule of the cells requires.

## What the Liberty holds

- Delays at 50 % and transitions from 20 % to 80 %, with straight-ramp inputs.
- Internal energy from VPWR over each event's window, less leakage over the window, and less the load's C V² where Y rises.
- Input capacitance as the input source's charge over the swing, at the middle slew, in the closing phase.
- Leakage for every legal state of CLK and the inputs (54 for dom_xor3_dr), each from its own operating point at a gmin of 1e-15 S. Every operating point starts with each dynamic node precharged, so a state that only the keeper holds is found held. The run fails if an output in a state differs from its function.
- The least CLK high and low widths per CLK slew, as a min_pulse_width timing group. The high width runs from CLK at 50 % to the dynamic node at 10 % of VDD, and the low width from CLK at 50 % to the dynamic node back at 90 %. Each is the greatest over the loads and never less than the full CLK ramp (slew / 0.6), as in the kit.

A data input has a rising arc to an output only, because a domino output falls only in precharge. The Verilog models carry it as an edge-sensitive path. In dom_xor3_dr every rail has an arc to both Y and Y_N.

Sign-off simulates delays, transitions, capacitance, leakage and energy again. It does not simulate the pulse widths, so the own test `tests/widths.test` compares the dom_and2_x1 widths at tt and the fastest slew with a hand calculation: the dynamic node's capacitance summed from the extracted netlist, over the precharge pfet's current or the evaluate stack's current less the keeper's, taken at three node voltages. Both widths must lie within 0.75 to 1.35 of the hand figure.

## Not characterised yet

- A hold constraint of the data inputs against the falling CLK edge. In a probe, OpenSTA did not flag an input launched by the rising CLK edge against a hold_falling check, so its form is still open (`signoff/pending`, review:input_hold_to_clk_fall).
- Input pin energies depend on what the internal nodes held before the edge. The closing phase takes them with every other input low. On dom_and2_x1 at tt the Liberty holds 0.41 fJ for A and 0.005 fJ for B (rise plus fall), where sign-off's own runs from settled states gave 1.1 to 4.3 fJ and 0.62 fJ. Both are small beside the 35 fJ of a clock cycle with Y switching, and sign-off passed them.
