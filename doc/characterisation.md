# Characterisation

Each cell is characterised on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), at the corners to which `signoff/domino.toml` gives a Liberty file: tt_025C_1v80 and ss_100C_1v60. The third corner of the specification, sf_125C_1v95, exists for the noise rows of the benches and has no Liberty, so it is not characterised and sign-off notes it as a corner with no lib. `char/char.tcl` writes the sessions, runs them in parallel up to the core count with one ngspice thread each, and writes one Liberty file per corner from their logs. ngspice's own messages go to a second file beside each log (`NAME.err`), and an error line in either fails the run. Written to one file, an unbuffered gmin-stepping note once landed inside a leakage value (clean-clone CI of d524b24), and the reader refused the garbled number.

## Models

A session loads the FET models of the kit's combined library and nothing else. `char::model_lines` reads the corner's section of `libs.tech/combined/sky130.lib.spice` and keeps its parameter lines and the includes of the parameter files, `models_global.spice` and `models_fet.spice`. It drops the bipolar, diode, resistor, capacitor and discrete models that no cell uses, and fails on a section with no FET models or a line it does not know. Loading the whole section took 8 to 12 s of CPU a session and these lines about 0.1 s.

We ran the dom_maj3_x1 session of the middle slew at tt once with these lines and once with `.lib` of the whole section. All 330 measured values were identical to the last printed digit, and the runs took 2.8 s and 12.5 s of CPU.

## Sessions

A cell at a corner has one session for each slew of its table, one for the leakage and one for the fall constraints of its data inputs (see Input constraints). A slew session holds one copy of the cell for each load, each with its own sources and supply, and plays one transient of the sequence, then one short transient for each held state (see Held side states). The leakage session holds one copy whose sources are set state by state for an operating point each, because in a table session it would add a sixth copy to every transient. The sessions with the most measures start first.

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

The inputs start at the first block's state, so the first evaluation starts from a settled precharge. Where a function has several side states for one arc, the Liberty entry is the slowest of them at each point, and its transition and energy are those of the same evaluation. Evaluation is slowest through a single path, but precharge is slowest with every input high, because every internal node then hangs on the dynamic node.

### Held side states

An internal node that a high input joins to the dynamic node charges through that input during precharge, and near the end it creeps up on subthreshold current for far longer than a block's precharge phase lasts. In dom_maj3 with A and C high and B low (state 101), node n1 hangs on the dynamic node through A alone. With the inputs held through a long precharge, n1 starts evaluate higher than the sequence leaves it, drains only through A into the falling dynamic node, and slows the last part of the output's rise. The delay moves by 1 to 3 %, the transition by 10 to 20 %.

Each slew session therefore runs every clock block but the first once more after the sequence. The block's inputs and CLK are set on the same copies with ngspice's `alter`, and a short transient starts from the operating point with CLK low and the inputs at the block's state, at gmin 1e-15, because the internal nodes are held. CLK rises after one phase, and the evaluation is measured as in the sequence. The first block needs no second run, because the sequence already starts from its operating point. The held evaluations join the sequence's as side states of their arc, and the slowest of all of them sets the entry. The precharge that follows is not run again, because evaluate has discharged every node that the precharge recharges. The held transients add 8.4 % to the transient time of the slew sessions at tt and ss (66.7 s of 795.6 s, from ngspice's rusage in every session of 6dc13d4). Data arcs are taken from the sequence alone, and one of their entries falls short of its held side state by more than 5 % or 2 ps (`signoff/pending`, char:data_arcs_held_state).

`tests/held_state.test` checks six entries of dom_maj3 against a deck of its own, one copy of the cell a side state with the inputs held from the operating point. At dom_maj3_x4, ss_100C_1v60, the fastest slew and 0.5 fF, state 101 held gives 171.9 ps and a 48.0 ps rise in that deck, and the table holds 171.9 ps and 48.0 ps.

Where two side states are within a few ps of each other, the transition is that of the slower one, and a state that is a little faster can rise more slowly. At dom_maj3_x4, ss_100C_1v60, a slew of 0.122 ns and 0.5 fF, state 110 held gives 209.4 ps and 39.8 ps, which is the entry, and state 101 held gives 208.6 ps and 48.1 ps.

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

A domino input may rise during evaluate but must not fall then, because a falling input can stop a partly discharged dynamic node. `char/constraints.tcl` writes one session a cell and corner with one copy of the cell at its drive's middle load. For each input and each side state in which that input alone turns an output true, the input falls at a series of offsets from the CLK rise, and the lowest level of the dynamic node while CLK is high is measured. The offsets come from a grid of 14, from -0.03 ns to 0.75 ns in steps of 60 ps, which is bisected for each of the two crossings below, then two points are placed inside each bracket. The grid reached 0.51 ns until the stronger keepers of the 0.3 V sizing, when dom_xor3_dr_x4 at ss no longer finished its evaluation inside it. The worst side state of each input is kept.

- setup_rising is the negative of the offset at which the node droops by 10 % of VDD, the noise limit.
- hold_falling is the last offset at which the node still reaches 10 % of VDD, less the time from CLK to the node at 10 % with the input held. It is the time after the CLK fall, with CLK high for the least evaluate width, before which the input must not fall.

Both are scalars taken with CLK and the input at the middle slew (0.122474 ns). A second simulation checked dom_and2_x1 input A: a bisection over separate transients of one evaluation each (12 steps, `reltol=1e-4`) gave a setup of -37.9 ps and a hold of 21.0 ps at tt (-79.2 and 22.9 ps at ss), where the characteriser gave -38.0 and 25.7 ps (-79.5 and 25.6 ps). The hold comes out up to 5 ps larger because the characteriser interpolates linearly on the steep part of the curve, which errs on the safe side.

The scalars do not hold at every slew. On dom_and2_x1 input A at tt the setup is -14, -38 and +20 ps at slews of 0.01, 0.122 and 0.651 ns, so the scalar is safe neither for a slow input nor for a fast one, and this stays open in `signoff/pending` (review:input_hold_to_clk_fall) until a table over the CLK and data slews is characterised.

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

## Bisecting the constraint sweep

The constraint sessions simulated every case at all 14 offsets of the coarse grid, 19 evaluations with the reference and the four fine points, although only the offsets on either side of each crossing enter the result. The session now bisects the grid for each of the two crossings instead:

- The first transient holds the middle offset of the grid (0.33 ns) for both crossings of every case, and the reference evaluations.
- Each of three more transients holds one offset for each crossing, which the control block takes from the minima of the transient before. The ends of each interval cross from one transient to the next as control variables, because a transient starts a plot of its own in which the vectors of the last one are not found.
- The fine transient is unchanged. It places the same two points in the same bracket, and the crossing is still interpolated between the same offsets.

A case thus takes 12 evaluations where it took 19. Four rounds close the 15 intervals between the 14 offsets and the two ends past them, and the deck writer refuses a grid that its rounds do not close (`constraints::check_rounds`). The control block prints the offset of every probe, and the reader bisects again from the logged minima and refuses a probe or a fine point that its own bisection does not give. `tests/constraints.test` runs the control lines in ngspice on minima that cross before each offset of the grid in turn and compares the result with the reader's.

### Candidates

We ran four versions of the dom_xor3_dr_x1 session at tt side by side at 4 jobs for their CPU, and each version at tt and ss for its values. The changes are those of the cell's Liberty values against the full sweep.

| change | CPU at tt (s) | largest setup change (ps) | largest hold change (ps) |
|---|---|---|---|
| none, the full sweep | 18.4 | | |
| settling margin of 0.25 ns in place of 0.5 ns | 17.1 | 0.55 (C at ss) | 2.72 (B at ss) |
| 7 coarse offsets 120 ps apart | 11.2 | 4.42 (A_N at tt) | 9.89 (C at tt) |
| bisection of the 14 offsets | 12.2 | 0.46 (C at ss) | 2.96 (B at ss) |

A transient spends about 100 time points on each evaluation, nearly all of them at the edges, so a shorter margin saves little. A coarser grid places the fine points 40 ps apart and moves the setups by several ps. Two more candidates were judged without a run. The mirrored Y and Y_N cases of an input are not equal: in the full sweep of dom_xor3_dr_x1 at tt, the worst hold of B is 5.50 ps on Y_N and 3.69 ps on Y, so taking Y_N's cases from Y would move it by 1.8 ps. One session a cell and corner already holds the sweeps of every input.

### CPU

Every constraint session of 91e2ff6 (full sweep) and of 5471465 (bisection) was run again on its own under `/usr/bin/time`, the two versions of a session one after the other, in two batches at 4 jobs while other work loaded the machine (load average 5.6 to 6.8). The table gives the mean user and system time of the two batches.

| cell | tt, full sweep (s) | tt, bisection (s) | ss, full sweep (s) | ss, bisection (s) |
|---|---|---|---|---|
| dom_xor3_dr_x1 | 20.0 | 13.5 | 21.1 | 12.8 |
| dom_xor3_dr_x2 | 23.5 | 13.9 | 23.0 | 14.5 |
| dom_xor3_dr_x4 | 30.9 | 17.1 | 27.2 | 18.5 |
| dom_xor3_dr, all three | 74.5 | 44.5 | 71.3 | 45.7 |
| all twelve cells | 94.8 | 57.4 | 88.6 | 58.5 |

The dom_xor3_dr sessions fell from 146 s to 90 s at the two corners, and all constraint sessions from 183 s to 116 s, a saving of 1.1 core-minutes. The same sessions took 96 s and 128 s in the run of the table above, before the 0.3 V sizing widened the grid to 14 offsets.

The three steps of `make characterisation` were timed as the Makefile's `timed` macro times them, with `-jobs 4` given to `char/char.tcl`, and with the load average of the shared machine at the start and end of each run:

| version | load at start, end | wall (s) | user + system (s) | core-minutes |
|---|---|---|---|---|
| 91e2ff6 | 0.8, 8.7 | 429 | 1,385 | 23.1 |
| 91e2ff6, in a scratch copy | 5.1, 7.3 | 348 | 1,355 | 22.6 |
| 5471465, from its working tree before the commit | 1.7, 12.6 | 396 | 1,242 | 20.7 |
| 5471465 | 3.3, 5.3 | 249 | 969 | 16.1 |
| 5471465 | 7.1, 6.0 | 278 | 1,084 | 18.1 |

The first and the last run of the bisection wrote identical Liberty files. The runs of one version differ by up to 270 s of CPU with the load, far more than the 67 s that the bisection saves, so the session table is the measure of the cut. Against the 18 core-minutes of the budget, the runs with the bisection took 16.1 to 20.7. In three clean-clone CI runs of the change that brought sw_ulp (1d47f7f, 2d36dc5 and d848f85, 8 cores), extraction and characterisation took 1,241, 1,239 and 1,434 s of CPU, 20.7, 20.6 and 23.9 core-minutes, so the line is still over and stands in `signoff/pending`.

### Values

`tclsh char/compare.tcl` on the Liberty of the two versions, all twelve cells at tt and at ss, finds every delay, slew, pulse width, capacitance, energy and leakage unchanged (0.00 of its limit). Every setup_rising value agrees within 0.5 ps, the largest change 0.46 ps (dom_and2_x1 A at ss, -81.03 to -81.50 ps). Of the 42 hold_falling values at each corner, 13 at tt and 21 at ss moved by more than 0.5 ps, the largest by 2.96 ps (dom_xor3_dr_x1 B at ss).

The reference evaluation and the hold crossing are resolved only to a few ps at the session's settings (gear, trtol 7, reltol 1e-3, largest step 0.2 ns), and a change in the order of the evaluations moves them. We therefore ran every constraint session of both versions again with reltol 1e-4, trtol 1 and a largest step of 20 ps (1,317 s of CPU). There the bisection and the full sweep agree within 0.37 ps on every setup and within 0.5 ps on every hold but one (dom_maj3_x2 B at ss, 9.38 against 8.69 ps), so the bisection measures what the sweep measured. The holds that moved, in ps:

| corner | cell | pin | full sweep | bisection | full sweep, tight | bisection, tight |
|---|---|---|---|---|---|---|
| tt | dom_and2_x2 | A | 24.95 | 24.45 | 25.37 | 25.41 |
| tt | dom_ao21_x4 | A2 | 14.21 | 13.16 | 15.03 | 15.03 |
| tt | dom_maj3_x1 | C | 20.02 | 19.40 | 21.35 | 21.33 |
| tt | dom_maj3_x2 | A | 15.87 | 16.99 | 17.49 | 17.51 |
| tt | dom_maj3_x4 | C | 15.24 | 16.35 | 17.74 | 17.89 |
| tt | dom_xor3_dr_x1 | B_N | 3.07 | 4.28 | 5.14 | 5.15 |
| tt | dom_xor3_dr_x2 | A | 3.71 | 4.67 | 5.56 | 5.54 |
| tt | dom_xor3_dr_x2 | B_N | 4.44 | 3.35 | 5.04 | 5.04 |
| tt | dom_xor3_dr_x4 | A | 4.72 | 5.49 | 7.85 | 7.83 |
| tt | dom_xor3_dr_x4 | A_N | 6.68 | 5.85 | 7.80 | 7.79 |
| tt | dom_xor3_dr_x4 | B | 6.66 | 7.81 | 8.91 | 8.93 |
| tt | dom_xor3_dr_x4 | B_N | 4.31 | 3.66 | 6.93 | 6.95 |
| tt | dom_xor3_dr_x4 | C | 10.34 | 10.94 | 12.27 | 12.07 |
| ss | dom_and2_x1 | A | 21.14 | 22.35 | 22.10 | 22.10 |
| ss | dom_and2_x2 | A | 21.39 | 22.47 | 23.80 | 23.84 |
| ss | dom_and2_x4 | A | 22.74 | 23.41 | 23.51 | 23.56 |
| ss | dom_ao21_x1 | A2 | 13.07 | 13.91 | 15.38 | 15.40 |
| ss | dom_ao21_x2 | A1 | 16.20 | 15.31 | 17.35 | 17.36 |
| ss | dom_ao21_x2 | A2 | 15.24 | 16.52 | 16.88 | 16.82 |
| ss | dom_ao21_x2 | B1 | 30.69 | 29.65 | 30.97 | 31.00 |
| ss | dom_maj3_x1 | B | 5.75 | 6.89 | 8.74 | 8.77 |
| ss | dom_maj3_x1 | C | 12.23 | 14.45 | 15.82 | 15.81 |
| ss | dom_maj3_x2 | A | 11.20 | 10.67 | 12.34 | 11.96 |
| ss | dom_maj3_x2 | B | 7.01 | 5.89 | 9.38 | 8.69 |
| ss | dom_maj3_x2 | C | 13.82 | 14.56 | 17.53 | 17.58 |
| ss | dom_maj3_x4 | B | 9.25 | 8.32 | 10.49 | 10.41 |
| ss | dom_xor3_dr_x1 | A | -2.63 | -1.99 | 2.34 | 2.32 |
| ss | dom_xor3_dr_x1 | A_N | -3.74 | -1.12 | 2.06 | 2.05 |
| ss | dom_xor3_dr_x1 | B | -5.64 | -2.68 | 1.97 | 1.95 |
| ss | dom_xor3_dr_x2 | A | -4.43 | -3.42 | 1.43 | 1.21 |
| ss | dom_xor3_dr_x2 | A_N | -4.43 | -4.95 | 1.02 | 1.07 |
| ss | dom_xor3_dr_x2 | C | 2.92 | 2.03 | 7.38 | 7.13 |
| ss | dom_xor3_dr_x4 | A_N | -5.93 | -7.32 | -1.30 | -1.33 |
| ss | dom_xor3_dr_x4 | B_N | -12.75 | -9.82 | -4.57 | -4.46 |

At the session's settings, both versions fall short of the tight runs on the hold, the full sweep by 1.0 ps on average at tt and 3.2 ps at ss and by up to 8.2 ps (dom_xor3_dr_x4 B_N at ss), the bisection by 1.0 and 2.8 ps and by up to 6.4 ps (dom_xor3_dr_x1 B_N at ss). The moves in the table go both ways against the tight runs. The bisection is nearer its tight value than the full sweep in 20 of the 34 and farther in 14, and it lies below the tight value in all but dom_and2_x1 A at ss (0.25 ps above), as the full sweep does in all 34. The setups of both versions are within 1.7 ps of the tight runs.

A hold that is short errs on the unsafe side. The tight settings cost about four times the CPU of the session, so they are not taken here, and the error stays open (see Not characterised yet).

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
- Hold values at settings that resolve them. At the session's settings, hold_falling is up to 8 ps short of a run with reltol 1e-4, trtol 1 and a largest step of 20 ps (see Bisecting the constraint sweep).
- Input pin energies depend on what the internal nodes held before the edge. The closing phase takes them with every other input low. Both are small beside the 35 fJ of a clock cycle with Y switching, and sign-off passed them.
