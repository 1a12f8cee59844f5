# Characterisation

Each cell is characterised on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), at the corners to which `signoff/domino.toml` gives a Liberty file: tt_025C_1v80 and ss_100C_1v60. The third corner of the specification, sf_125C_1v95, exists for the noise rows of the benches and has no Liberty, so it is not characterised and sign-off notes it as a corner with no lib. `char/char.tcl` writes the sessions, runs them in parallel up to the core count with one ngspice thread each, and writes one Liberty file per corner from their logs. ngspice's own messages go to a second file beside each log (`NAME.err`), and an error line in either fails the run. Written to one file, an unbuffered gmin-stepping note once landed inside a leakage value (clean-clone CI of d524b24), and the reader refused the garbled number.

## Models

A session loads the FET models of the kit's combined library and nothing else. `char::model_lines` reads the corner's section of `libs.tech/combined/sky130.lib.spice` and keeps its parameter lines and the includes of the parameter files, `models_global.spice` and `models_fet.spice`. It drops the bipolar, diode, resistor, capacitor and discrete models that no cell uses, and fails on a section with no FET models or a line it does not know. Loading the whole section took 8 to 12 s of CPU a session and these lines about 0.1 s.

We ran the dom_maj3_x1 session of the middle slew at tt once with these lines and once with `.lib` of the whole section. All 330 measured values were identical to the last printed digit, and the runs took 2.8 s and 12.5 s of CPU.

## Sessions

A cell at a corner has one session for each slew of its table, one for the leakage and one for the fall constraints of its data inputs (see Input constraints). A slew session holds one copy of the cell for each load, each with its own sources and supply, and plays one transient. The leakage session holds one copy whose sources are set state by state for an operating point each, because in a table session it would add a sixth copy to every transient. The sessions with the most measures start first.

Tables are 5 slews by 5 loads, from the kit's slews (0.01 to 0.65 ns, 20 to 80 %), and every drive's loads include 3.4085 fF so that the datasheets quote table entries. dom_xor3_dr takes 4 by 4 tables (field `table 4` in `library.tcl`), because with 5 by 5 tables the twelve cells took about 21 core-minutes at the two corners, over the budget of 20. Its tables leave out the slew 0.0531 ns and one load of each drive (1.3 fF at x1, 8.9 fF at x2, 60.7 fF at x4), never the quoted point, and its datasheets say so.

## The sequence

Every transient plays the same sequence, derived from the function in `gen/cells.tcl`:

| block | precharge phase | evaluate phase | measured |
|---|---|---|---|
| clock, for each minimal true vector and for every input high | inputs at that vector | CLK rises, Y rises | CLK to Y rise, then CLK to Y fall at the next precharge |
| data, for each input | the input low, its side state set | the input rises one phase after CLK | input to Y rise |
| idle | every input low | CLK rises, Y stays low | CLK pin energy and capacitance |
| closing | each input rises and falls alone | | input pin energy and capacitance |

Every edge is followed by one phase before the next edge of any source: the full ramp of the session's slew (slew / 0.6) and a settling margin of 2.5 ns, rounded up to 1 ps. A precharge phase takes a phase for CLK to fall and one for each input that changes, and an evaluate phase one phase, or two in a data block. The deck writer refuses a timeline with a phase shorter than that (`deck::check_phases`), and the log reader refuses an event whose output does not reach its new level, or whose dynamic node does not reach the level that ends a pulse width, inside its phase (`results::settled`). The slowest output at ss, CLK to Y fall of dom_maj3_x4 at 0.65 ns and 158 fF, settles about 2.9 ns into a phase of 3.6 ns.

Inputs change one at a time in pin order, and in a dual-rail cell every fall comes before every rise, so that no state between two blocks has both rails of a pair high. Changing them all at once took a quarter of the edge times out of dom_xor3_dr's sequence, but it left less charge on the internal nodes at the start of evaluate, and the arcs from input A of dom_maj3 and dom_xor3_dr came out 1.5 to 2.3 ps faster, past the 1 ps to which the old and new characterisation had to agree.

A cell with two outputs (dom_xor3_dr) gets the clock and data blocks once for each output, each block measuring its own output and dynamic node, and one idle block. A dual-rail cell uses legal states only, in every block, every leakage state and every step of a precharge phase. Its every-input-high state is not legal, and the fullest legal state that makes an output true is one of its minimal vectors, so it adds no block. dom_xor3_dr thus has four clock blocks and twelve data blocks for each output, 33 blocks against dom_maj3's eleven. Before each closing phase of a dual-rail cell, quiet blocks (no output true) discharge every internal node through the foot, and the true rails close before the complement rails, because the pin energy of a rail next to a dynamic node depends on what the tree held. Nodes with a secondary precharge pfet (`odd` and `even`) are high after every precharge, so the quiet blocks leave them out and hold no input on them: otherwise the precharge after the last quiet block would recharge `n_a` and `n_an` through B or B_N, and B's own pin energy, which charges those nodes from `odd` and `even`, would read 0.1 to 0.4 fJ where signoff's arcs check found 5 to 15 fJ.

The inputs start at the first block's state, so the first evaluation starts from a settled precharge. Where a function has several side states for one arc, the Liberty entry is the slowest of them at each point. Evaluation is slowest through a single path, but precharge is slowest with every input high, because every internal node then hangs on the dynamic node.

## Simulator settings

The sessions run with `method=trap`, `reltol=1e-3`, `chgtol=1e-16`, a largest step of 0.25 ns and a truncation tolerance of 1, tightened to 0.15 at the fastest slew (0.01 ns) and to 0.5 at the slowest (0.65 ns). They were chosen from design-note runs of all twelve cells at tt against a reference run of the same sequence with the settings of the old characteriser (`method=gear`, `trtol=0.15`, largest step 0.1 ns), compared by `char/compare.tcl` (delay, slew and pulse width within 1 % or 1 ps, energy within 2 %):

| settings | CPU at tt (s) | largest delay, slew and width difference | energies past 2 % |
|---|---|---|---|
| reference: gear, trtol 0.15, step 0.1 ns | 1,133 | | |
| gear, trtol 1, step 0.25 ns | 736 | within the limits | 305 entries at every slew, up to 10 % |
| trap, trtol 1, step 0.25 ns | 520 | slew 1.2 ps (2.3 %) at 0.65 ns | 75, 57 of them at 0.01 ns, up to 42 % (CLK pin energy of dom_and2_x1) |
| trap, trtol 0.15 at 0.01 ns and 1 elsewhere, step 0.25 ns | 625 | slew 1.2 ps (2.8 %) at 0.65 ns | 29, up to 11 % on pin energies under 0.5 fJ and 8.5 % (1.1 fJ) on C_N to Y_N of dom_xor3_dr |

On single sessions of dom_xor3_dr_x1, dom_ao21_x1 and dom_and2_x1 at 0.65 ns, a truncation tolerance of 0.5 in place of 1 brought every slew within 0.66 of its limit for 8 % more time, so the slowest slew takes 0.5. A tolerance of 3 or 7 moved slews by 2 to 4 ps, and a largest step of 0.5 ns saved no time. These runs set the deck's variables (method, tolerances, largest step, margin) from a wrapper script outside the repository that sources `char/char.tcl` and times each session with `/usr/bin/time`, so the table above is a record of those runs and is not rebuilt by `make`. The CPU times were measured with other runs on the machine and vary by about 10 %.

## What the Liberty holds

- Delays at 50 % and transitions from 20 % to 80 %, with straight-ramp inputs. CLK to each output is a rising_edge arc (evaluate, cell_rise) and a falling_edge arc (precharge, cell_fall), so that OpenSTA times a chain of domino cells as data paths (see Timing a design with the cells).
- Internal energy from VPWR over each event's phase, less leakage over the phase, and less the load's C V² where Y rises.
- Input capacitance as the input source's charge over the swing, at the slew of 0.122474 ns, in the closing phase.
- Leakage for every legal state of CLK and the inputs (54 for dom_xor3_dr), each from its own operating point at a gmin of 1e-15 S. Every operating point starts with each dynamic node precharged, so a state that only the keeper holds is found held. The run fails if an output in a state differs from its function.
- The least CLK high and low widths per CLK slew, as a min_pulse_width timing group. The high width runs from CLK at 50 % to the dynamic node at 10 % of VDD, and the low width from CLK at 50 % to the dynamic node back at 90 %. Each is the greatest over the loads and never less than the full CLK ramp (slew / 0.6), as in the kit.
- On each data input, a setup_rising and a hold_falling check of its fall against CLK (see Input constraints).

A data input has a rising arc to an output only, because a domino output falls only in precharge. The Verilog models carry it as an edge-sensitive path. In dom_xor3_dr every rail has an arc to both Y and Y_N.

Sign-off simulates delays, transitions, capacitance, leakage and energy again. It does not simulate the pulse widths or the input constraints of these cells (it notes them as not simulated, since no allowed input sequence shows them), so `tests/widths.test` compares the dom_and2_x1 widths at tt with a hand calculation, and the constraints were compared with a bisection (below).

## Input constraints

A domino input may rise during evaluate but must not fall then, because a falling input can stop a partly discharged dynamic node. `char/constraints.tcl` writes one session a cell and corner with one copy of the cell at its drive's middle load. For each input and each side state in which that input alone turns an output true, the input falls at a series of offsets from the CLK rise (a coarse sweep of 14 offsets from -0.03 ns to 0.75 ns, then two points in each bracket), and the lowest level of the dynamic node while CLK is high is measured. The sweep reached 0.51 ns until the stronger keepers of the 0.3 V sizing, when dom_xor3_dr_x4 at ss no longer finished its evaluation inside it. The worst side state of each input is kept.

- setup_rising is the negative of the offset at which the node droops by 10 % of VDD, the noise limit.
- hold_falling is the last offset at which the node still reaches 10 % of VDD, less the time from CLK to the node at 10 % with the input held. It is the time after the CLK fall, with CLK high for the least evaluate width, before which the input must not fall.

Both are scalars taken with CLK and the input at the middle slew (0.122474 ns). A second simulation checked dom_and2_x1 input A: a bisection over separate transients of one evaluation each (12 steps, `reltol=1e-4`) gave a setup of -37.9 ps and a hold of 21.0 ps at tt (-79.2 and 22.9 ps at ss), where the characteriser gave -38.0 and 25.7 ps (-79.5 and 25.6 ps). The hold comes out up to 5 ps larger because the characteriser interpolates linearly on the steep part of the curve, which errs on the safe side.

The scalars do not hold at every slew. On dom_and2_x1 input A at tt the setup is -14, -38 and +20 ps at slews of 0.01, 0.122 and 0.651 ns, so the scalar is not safe for a slow input, and this stays open in `signoff/pending` (review:input_hold_to_clk_fall) until a table over the CLK and data slews is characterised.

## Timing a design with the cells

OpenSTA 3.1.0 takes the hold_falling check against the CLK fall before the launching edge. An input launched by the rising CLK edge is therefore checked against a fall half a period before its launch, and it passes even when it falls early in evaluate. A design that uses the cells must carry this line in its SDC, with clk replaced by the clock on the cells' CLK pins:

```
set_multicycle_path -hold -end -1 -rise_from [get_clocks clk] \
    -to [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ dom_*"] -filter "direction == input && name != CLK"]
```

The line moves the hold check of paths launched by the rising edge to the CLK fall that ends their evaluate phase. It must keep `-rise_from`, because without it the check of paths launched by the falling edge moves as well, and every legal input is flagged, a domino output feeding the next stage included. Each datasheet gives the same line for the data pins of one instance.

`tests/sta.test` runs the line in OpenSTA on a stand-in cell with the pins and arcs of dom_and2_x1, fed by kit flip-flops on one 4 ns clock at ss. The stand-in's check values are made up, so the test runs the first three cases again on dom_and2_x1 of the committed slow Liberty, with the same verdicts.

| launch of A and B | SDC line | hold checked against | result |
|---|---|---|---|
| rising edge (dfxtp_1) | none | CLK fall before the launch | met, the miss that the line exists for |
| rising edge (dfxtp_1) | with -rise_from | CLK fall after the launch | violated (-1.53 ns) |
| falling edge (dfrtn_1, and dfxtp_1 behind clkinv_1) | none | the launching CLK fall | met |
| falling edge | with -rise_from | the launching CLK fall | met |
| falling edge | without -rise_from | the next CLK fall | violated, a false alarm |

### Whole paths

We timed dom_and2_x1, dom_ao21_x1 and dom_maj3_x1 in a chain on one 4 ns clock with the ss Liberty of the twelve cells before this change, launched from and captured by falling-edge kit flip-flops (dfrtn_1), once with CLK to Y as a combinational arc and once with the same tables as edge arcs. Both forms give the same arrivals and slacks, but only the edge form reports them as data paths.

With CLK to Y as a combinational arc, OpenSTA propagates CLK through the cells as clock network. The domino outputs, the next stage's inputs and the capture flip-flop's D are all clock pins, and the evaluate path is one line of clock network delay:

```
Startpoint: clk (clock source 'clk')
Endpoint: capture (falling edge-triggered flip-flop clocked by clk)
   0.000    0.000   clock clk (rise edge)
   0.476    0.476   clock network delay
            0.476 ^ capture/D (sky130_fd_sc_hd__dfrtn_1)
   2.000 v capture/CLK_N   0.035 library setup time   2.035 data required time
            1.559   slack (MET)
```

A pulse width set on the clock in the SDC is then checked at the output port, and the cells' own CLK pulse widths are never checked. With CLK to Y as a rising_edge arc for evaluate and a falling_edge arc for precharge, each cell launches at its own CLK, and the same path is reported stage by stage:

```
Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: capture (falling edge-triggered flip-flop clocked by clk)
   0.000 ^ u1/CLK (dom_and2_x1)
   0.122 ^ u1/Y (dom_and2_x1)     slew 0.049
   0.272 ^ u2/Y (dom_ao21_x1)     slew 0.064
   0.476 ^ u3/Y (dom_maj3_x1)     slew 0.072
   0.476 ^ capture/D   required 2.035   slack 1.559 (MET)
```

The precharge fall of each output is checked against the hold_falling of the next stage's input. With stand-in checks on the inputs, both forms gave a hold slack of 0.195 ns at u2/A1 and a setup slack of 1.572 ns at u3/A, from the clock source in the combinational form and from u1 and u2 in the edge form. The Liberty therefore writes the edge form. OpenSTA then lists the domino cells among the registers and calls them edge-triggered flip-flops in its reports, and it checks the cells' CLK pulse widths once their data inputs carry setup and hold checks. Sign-off's liberty and arcs checks passed the edge form of the committed tables before the other changes (204 of 204 and 1,050 of 1,050 items), and the Verilog models do not change with it.

## Where the time goes

The old characteriser, run on all twelve cells at tt on this machine (ca7b71c with its sequence and settings, other runs sharing the machine), spent its time as below. Edges and simulated time are for one copy at one slew, and every session held five copies of the cell, the first one of a cell a sixth for leakage.

| cell | slews in the session | copies | blocks | edges | simulated ns | CPU (s) |
|---|---|---|---|---|---|---|
| dom_and2_x1 | all five | 5 + 1 | 4 | 18 | 66 | 12.5 |
| dom_and2_x2 | all five | 5 + 1 | 4 | 18 | 66 | 20.1 |
| dom_and2_x4 | all five | 5 + 1 | 4 | 18 | 66 | 26.9 |
| dom_ao21_x1 | all five | 5 + 1 | 9 | 45 | 153 | 28.1 |
| dom_ao21_x2 | all five | 5 + 1 | 9 | 45 | 153 | 31.1 |
| dom_ao21_x4 | all five | 5 + 1 | 9 | 45 | 153 | 58.5 |
| dom_maj3_x1 | all five | 5 + 1 | 11 | 56 | 183 | 42.7 |
| dom_maj3_x2 | all five | 5 + 1 | 11 | 56 | 183 | 53.1 |
| dom_maj3_x4 | all five | 5 + 1 | 11 | 56 | 183 | 104.8 |
| dom_xor3_dr_x1 | 0.01 | 5 + 1 | 37 | 249 | 818 | 83.3 |
| dom_xor3_dr_x1 | 0.0531, 0.122, 0.282, 0.651, one each | 5 | 37 | 249 | 818 | 57.6, 58.8, 56.5, 53.1 |
| dom_xor3_dr_x2 | 0.01 | 5 + 1 | 37 | 249 | 818 | 118.7 |
| dom_xor3_dr_x2 | 0.0531, 0.122, 0.282, 0.651, one each | 5 | 37 | 249 | 818 | 77.9, 80.2, 77.4, 74.1 |
| dom_xor3_dr_x4 | 0.01 | 5 + 1 | 37 | 249 | 818 | 162.9 |
| dom_xor3_dr_x4 | 0.0531, 0.122, 0.282, 0.651, one each | 5 | 37 | 249 | 818 | 115.9, 113.5, 107.2, 103.6 |
| all | | | | | | 1,719 |

Each session paid about 8 s of model loading, and the dom_xor3_dr sessions took 1,323 s of the 1,719. The cuts, each measured on all twelve cells at tt with the ones above it in place:

| change | CPU at tt (s) |
|---|---|
| old characteriser | 1,719 |
| FET models only (about 190 s), phases from the slew and the margin in place of 3 ns settling, 2 ns a pin slot whether the pin changes or not and 6 ns of evaluate, the leakage in a session of its own | 1,133 |
| truncation tolerance 1 and largest step 0.25 ns, with gear | 736 |
| trap, with a tolerance of 0.15 at the fastest slew | 625 |
| 4 by 4 tables for dom_xor3_dr, a tolerance of 0.5 at the slowest slew, and the input constraint sessions added | 588 |

With no Liberty at sf the characterisation runs at two corners where it ran at three. In four clean-clone CI runs of this change on 8 cores, extraction and characterisation of the twelve cells took 129 to 159 s, and 988 to 1,207 s of CPU (16.5 to 20.1 core-minutes, against the 20 of the budget, which one run passed by 0.1), where the CI run of ca7b71c took about 95 core-minutes. The whole CI run took 291 to 333 s, and 24.5 to 29.1 core-minutes. The same sessions vary by that much from run to run on this machine, so the budget has no margin left. A second run of the characteriser alone on the same machine, with each session timed, took 1,162 s of CPU:

| cell | tt slews (s) | tt leakage (s) | tt constraints (s) | ss slews (s) | ss leakage (s) | ss constraints (s) |
|---|---|---|---|---|---|---|
| dom_and2_x1 | 5.3 | 0.2 | 0.5 | 4.0 | 0.2 | 0.7 |
| dom_and2_x2 | 6.6 | 0.2 | 0.7 | 5.4 | 0.2 | 0.6 |
| dom_and2_x4 | 10.4 | 0.3 | 0.9 | 9.9 | 0.3 | 0.9 |
| dom_ao21_x1 | 10.8 | 0.3 | 1.2 | 12.1 | 0.2 | 1.6 |
| dom_ao21_x2 | 13.3 | 0.3 | 1.5 | 12.5 | 0.3 | 1.4 |
| dom_ao21_x4 | 28.2 | 0.2 | 3.3 | 24.9 | 0.3 | 3.0 |
| dom_maj3_x1 | 17.6 | 0.3 | 1.9 | 17.2 | 0.2 | 1.7 |
| dom_maj3_x2 | 22.9 | 0.3 | 2.0 | 24.2 | 0.2 | 2.7 |
| dom_maj3_x4 | 42.1 | 0.3 | 3.1 | 40.9 | 0.3 | 4.7 |
| dom_xor3_dr_x1 | 88.3 | 0.8 | 15.5 | 93.1 | 0.6 | 12.4 |
| dom_xor3_dr_x2 | 116.5 | 0.7 | 16.2 | 101.7 | 0.7 | 14.2 |
| dom_xor3_dr_x4 | 153.0 | 1.1 | 20.7 | 156.2 | 1.0 | 17.1 |

dom_xor3_dr still takes 70 % of the time, its constraint sessions 96 s of the 128 that the constraints take.

After the 0.3 V keeper sizing (stronger keepers, secondary precharge pfets on dom_xor3_dr and dom_maj3_x4, 14 coarse offsets in the constraint sweep), the clean-clone CI run of 070ef42 on 8 cores took 162 s and 1,225 s of CPU for extraction and characterisation (20.4 core-minutes, 0.4 over the budget), and 354 s and 29.5 core-minutes in all. The sessions were not timed one by one in that run.

## Old and new characterisation

The old characteriser (ca7b71c: 21 ns blocks for dom_xor3_dr, gear, trtol 0.15, largest step 0.1 ns) and the new one were run on dom_maj3_x1 and dom_xor3_dr_x1 at tt and their Liberty compared by `tclsh char/compare.tcl OLD.lib NEW.lib dom_maj3_x1 dom_xor3_dr_x1`, at the table points that both hold (dom_xor3_dr_x1 now has 16 of its 25). The new file's fall constraint tables (18) have nothing to be compared with.

| cell | figure | largest difference, as a share of its limit | where | old | new |
|---|---|---|---|---|---|
| dom_maj3_x1 | delay | 0.18 | CLK to Y, evaluate | 110.885 ps | 110.681 ps |
| dom_maj3_x1 | transition | 0.65 | C to Y | 48.946 ps | 49.600 ps |
| dom_maj3_x1 | pulse width | 0.12 | CLK high | 153.911 ps | 153.722 ps |
| dom_maj3_x1 | energy | 4.36 (0.32 fJ, the largest in fJ too) | CLK pin, rise | -3.643 fJ | -3.961 fJ |
| dom_xor3_dr_x1 | delay | 0.41 | CLK to Y_N, evaluate | 130.550 ps | 131.081 ps |
| dom_xor3_dr_x1 | transition | 0.96 | CLK to Y, precharge | 54.779 ps | 55.742 ps |
| dom_xor3_dr_x1 | pulse width | 0.06 | CLK low | 435.205 ps | 434.958 ps |
| dom_xor3_dr_x1 | energy | 22.96 | A_N pin, rise | 0.437 fJ | 0.236 fJ |
| dom_xor3_dr_x1 | energy, largest in fJ | 0.53 fJ | CLK to Y_N, evaluate | 11.396 fJ | 10.866 fJ |

The old file was characterised from a clone of ca7b71c on this machine with `tclsh char/char.tcl -corner tt_025C_1v80`, and the new one is `lib/diode_domino__tt_025C_1v80.lib` of this change.

Delays, transitions and pulse widths agree within their limits. Energies do not all agree within 2 %, for two reasons that we measured:

- After an evaluation the supply current of dom_xor3_dr_x1 stays at 50 to 80 nA for several ns, against a leakage of 0.6 nA, while the tree's nodes settle. An energy taken over a shorter phase leaves out part of that tail. Running the old characteriser with a 3.5 ns evaluate phase in place of 6 ns, and nothing else changed, lowered its CLK energies by 0.17 to 0.21 fJ (1.5 to 2 %) and its data energies by up to 0.16 fJ, as the new sequence does.
- Pin energies of under 1 fJ, and the data energies of a few side states of dom_xor3_dr, depend on the charge that the internal nodes held from the block before, and move by up to 0.2 fJ on a pin and up to 1.5 fJ on C_N to Y_N with the order and length of the phases.

The old energies are not the better ones: each is cut off at a phase end that the old sequence chose.

## Not characterised yet

- A table of the input constraints over the CLK and data slews (see Input constraints).
- Input pin energies depend on what the internal nodes held before the edge. The closing phase takes them with every other input low. Both are small beside the 35 fJ of a clock cycle with Y switching, and sign-off passed them.
