Design review findings
======================

The plan of the library was read by three reviewers before any design work. A second reading added five cases and the review after the first cells four more, a third reading of the changed plan added four, and the reading before the adder macros added the sleep current case N1. This table keeps each finding with the run or test that covers it. Where that run belongs to a part of the library that is not built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Behind a 20 um trimode footer a gate's CLK to Y grew from 95 ps to 325-390 ps at tt, so a clock taken from leaf Liberty gives wrong S[3] and COUT.
     - high
     - Each macro is characterised with its footer and its Liberty sets the rated clock. Active VGND_V, with the footer's diode bypassed, is bounded at 0.3 V (0.6 V before the third reading) and every cell must evaluate against its keeper with VGND at that bound.
     - Not built yet: macro Liberty, the adder bench, spec rows active_vgnd and contention_delay.
   * - R2
     - A ULP diode of regular devices drops 0.85 V at 100 uA, above the input low of a kit inverter.
     - medium
     - The diode uses nfet_01v8_lvt and pfet_01v8_lvt, whose pfet sits in an n-well on VMID.
     - Not built yet: sw_ulp, spec row active_vgnd on adder4_ulp, stretch row output_low.
   * - R3
     - With Y = CLK & (A ^ B ^ C), the precharge state A = A_N = 0 leaves both outputs low where the function says Y_N = 1, and XOR is not unate.
     - medium
     - Both outputs of dom_xor3_dr are monotone sums of products over both rails, with a legal expression that forbids both rails high.
     - Not built yet: signoff logic and liberty on dom_xor3_dr and the macros.
   * - R4
     - A sw_ulp wait pfet of 0.25 um at multiple 1 has no model and is under the least width.
     - medium
     - sw_trimode's P1 is the multiple times 1.0 um and each sw_ulp wait pfet the multiple times 0.5 um.
     - The generator refuses a device under 0.42 um (tests/generator.test, plan-1.6). Not built yet: the study's first point on adder4_ulp.
   * - R5
     - A keeper strong enough for the sf glitch (0.42/0.15) stops dom_ao21 evaluating at ss with VGND at 0.8 V.
     - high
     - Keeper ratios are set between glitch_droop at sf and contention_delay at ss. A bypass across N2 joins the release if no keeper meets both.
     - No keeper met both rows on dom_maj3 and dom_xor3_dr with VGND at 0.6 V, so the footers bypass their diode and contention is taken at 0.3 V. Every cell's ratio is now set on its extracted drawn cell with VGND at 0.3 V, and each passes both rows with margin (doc/sizing/, one note a function). Not built yet: the glitch and contention benches.
   * - R6
     - With CLK high through the wake, the unkept dynamic node droops 12 % at ss (x4) whatever the switch.
     - high
     - The specified wake holds CLK low until active. The CLK-high wake is a stretch row, and wake_just_past is a capacitor to VGND_V.
     - Not built yet: the wake bench, the macros and fault wake_just_past.
   * - R7
     - No keeper that fits a cell puts the hold droop near its limit (1.2 mV with 0.42/20 against 195 mV).
     - high
     - hold_just_past is a copy with no keeper and a widened precharge pfet.
     - Not built yet: the hold bench and faults hold_just_past and keeper_contact_removed.
   * - R8
     - A layout fault leaves only top-cell labels to probe, and the dynamic node had none.
     - medium
     - Every dynamic node carries a plain label in its cell, and the fault removes the keeper's drain contact.
     - dom_and2 labels its net ``dynamic`` (gen/layout/domino.tcl). Not built yet: the hold bench. dom_and2's keeper shares its drain contact with the precharge pfet, so the fault needs a contact of the keeper's own first.
   * - R9
     - 512 adder vectors with an even 8 ns clock take 5 to 10 minutes a run.
     - high
     - The clock comes from the macro's Liberty, the step is 20 ps, and the vectors run in 4 decks of 128 at tt and ss.
     - Not built yet: the adder bench. CI prints each stage's time.
   * - R10
     - The plan's runs add to 135 core-minutes, over an hour on 2 cores.
     - high
     - Budgets are in core-minutes and the sf corner moves to a noise-only configuration if CI goes over.
     - CI prints each stage's time (``make test``).
   * - R11
     - Loading the kit's models takes 7 s per ngspice start.
     - medium
     - One characterisation deck per cell and corner, and one bench deck per corner.
     - Not built yet: the characteriser and the benches.
   * - R12
     - A sizing fault that touches library.tcl would recharacterise everything.
     - medium
     - ``make cell CELL=name`` remakes one cell's schematic and layout and is every fault's build.
     - ``make cell`` exists. Not built yet: the faults.

Second reading
--------------

These cases came from reading the plan and the specification. Each was checked against dom_and2 where the cell serves, and the runs are named in the row. L1 to L4 came from one reviewer, who read the plan's changes after the first cells landed against the requirements, with short ngspice runs on the combined models, the extracted dom_and2 cells and stand-ins built from their devices.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - rule
     - status
   * - S1
     - A sharing bench that applies its second vector during precharge also precharges the internal node it means to find discharged, so the row passes a cell that droops in the adder.
     - The sharing deck holds every input low through precharge and raises the second vector after CLK rises. It also runs the vector set during precharge and reports the worse.
     - Held for the plan. On the extracted dom_and2 the inputs set in precharge showed under 0.04 % where inputs rising in evaluate showed up to 8.7 % (x4, ss), inside the limit, so no secondary precharge was added (the first dom_and2 sizing runs, since replaced by the sizing note). The sharing bench is not built yet.
   * - S2
     - A glitch bench that pulses every input from 0 V misses the worse state in which one input of a series pair is already high.
     - The glitch deck holds the high inputs of each legal vector that leaves an output low at VPWR and pulses the low ones, and reports the worst.
     - Held for the plan. On the extracted dom_and2 at sf, B held high with A pulsing drooped 9.2 % (x4) where both inputs pulsing drooped 3.2 % (the first dom_and2 sizing runs, since replaced by the sizing note). The glitch bench is not built yet.
   * - S3
     - The contention row with all inputs true tests the strongest pull-down, so dom_ao21's three-deep A1-A2 path can fail behind it.
     - The contention deck also runs each minimal legal vector that makes an output true and reports the slowest, with no evaluation a failure.
     - Held for the plan, for dom_ao21. dom_and2 has one path only, so its all-true vector is the weakest. The contention bench is not built yet.
   * - S4
     - The macro's Liberty has no constraint that holds inputs until CLK falls, so inputs launched by the rising CLK pass timing and corrupt the evaluate phase.
     - Leaf and macro Liberty carry a constraint that holds inputs stable (leaf inputs from falling) until CLK falls, with an OpenSTA test that flags inputs launched on the rising edge.
     - Leaf Liberty: every data input carries a hold_falling and a setup_rising check of its fall, and ``tests/sta.test`` shows OpenSTA flagging an input launched on the rising edge once the SDC carries the multicycle line that the README gives. Still open (pending row review:input_hold_to_clk_fall): sign-off does not simulate these checks, and the scalars taken at the middle slew are not safe at the slowest. Not built yet: the macro Liberty.
   * - S5
     - A low output at 0.6 V leaves 50 mV to the kit's inverter threshold at ss, and no cell restores it.
     - The first release adds a restoring output cell on true ground whose input threshold sits above the peak output low at every corner, and adder_errors is counted at its outputs too.
     - Held for the plan. Not built yet: the cell and the macros.
   * - L1
     - The first restore stage, an inverter on the true ground with a raised trip point, sits low in sleep with its input floated above 1.2 V and its pull-up barely off. Ten of them drew 302 nA at tt, 6,600 % of the ungated macro's leakage, and leak_ratio failed at every corner.
     - restore_x1 is a NAND of the row output and an enable on the true ground, which holds its output high in sleep and trips at least 0.25 V above the active VGND_V bound at every corner. Its enable is BYPASS (K1).
     - Held for the plan. Not built yet: restore_x1, the macros, the standby bench and the adder bench (pending rows library:restore_x1, review:restoring_output, review:restore_enable and domino:spec:leak_ratio).
   * - L2
     - A dom_ao21 stand-in at ss with VGND at 0.6 V and a 0.84/0.15 keeper evaluated in 0.92 ns with every input true and never with A1 = A2 = 1, B1 = 0, so a contention row taken with all inputs true passes a keeper that stops the cell.
     - As S3. Every keeper is set against its cell's slowest minimal vector, and no evaluation is a failure.
     - ``tests/sizing.test`` checks the minimal vectors that the sizing cases derive from each function (vectors-1.5: dom_ao21 through A1 and A2 alone and through B1 alone; vectors-1.7: dom_maj3 through each pair; rails-1.4 and 1.5: dom_xor3_dr on four vectors an output), that contention raises VGND to the locked 0.3 V (deck-1.8) and that no evaluation is worse than any delay (worst-1.4). The dom_ao21 sizing note finds its slowest vector at 110, the three-deep path (0.372 to 0.399 ns at ss), and the dom_maj3 note at 101 (0.432 to 0.477 ns). Not built yet: the contention bench (pending rows bench:contention, review:contention_paths and domino:spec:contention_delay).
   * - L3
     - On the extracted dom_and2_x1 at sf a 0.42/0.75 keeper drooped 4.5 % when every input pulsed from low and 14.5 % with B high and A pulsing, so the first glitch row saw a third of the droop.
     - As S2. The glitch case of each legal vector that leaves an output low holds its high inputs at VPWR and pulses its low ones.
     - ``tests/sizing.test`` checks the glitch vectors of each function (vectors-1.1, 1.4 and 1.6, rails-1.3) and that a case holds its high inputs and pulses its low ones (deck-1.4: dom_and2 on 01, A pulsed and B at VPWR; rails-1.10: dom_xor3_dr, complement rails included). In the dom_and2 sizing note the worst glitch at sf is that vector at every drive (7.00 to 7.44 %). Not built yet: the glitch bench (pending rows bench:glitch, review:glitch_vectors and domino:spec:glitch_droop).
   * - L4
     - dom_xor3_dr's 10-device tree has three terminals (the foot, Y and Y_N) and Y's half reduces to a K4, so no series-parallel expression draws it. The nearest series-parallel form has 20 devices against the template's 10, and LVS would fail at every drive.
     - The function table holds each network as a device graph with one or more dynamic nodes, series-parallel expressions are a shorthand for single-output cells, and the Euler path runs on the graph.
     - ``tests/network.test`` checks that both outputs of the xor3 graph derive their written sums of products on every legal state (network-4.1), that a second output that disagrees is refused (network-4.6), that the tree alone has exactly two odd nodes, ``n_a`` and ``n_an`` (network-4.3, where the reviewer had counted four), and that every chain with a foot at each end holds each of the 10 devices once with one diffusion break (network-4.4 and 4.5). That break is where the layout cuts the tree's unbroken walk to hang a foot and a stage on each half. Signoff's LVS of dom_xor3_dr at x1, x2 and x4 compares the drawn graph with the schematic.

Third reading
-------------

The sizing notes of the twelve cells showed that no keeper meets both the glitch row at sf and the contention row at ss with VGND at 0.6 V. The plan changed so that each footer bypasses its diode once the wake is over, active VGND_V is bounded at 0.3 V and contention is taken at that bound. One reviewer read the changed plan with the requirements.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - At ss, with wait multiple 1 and 0.2 pF on VGND_V, the row outputs are still at 1.58 V when SLEEP_N rises, so a restore stage enabled by SLEEP_N pulls its output to 0.05 V (2 fF) to 0.86 V (10 fF) for 1 to 1.5 ns, a false edge downstream.
     - high
     - restore_x1 is enabled by BYPASS, which rises last in the wake and falls first at sleep entry. The delay from SLEEP_N to BYPASS is the shortest at which the restored outputs hold. The locked row wake_output_dip bounds their dip during the wake at 10 % of VDD.
     - Not built yet: restore_x1, the macros and the wake bench (pending rows review:restore_enable and domino:spec:wake_output_dip).
   * - K2
     - At ss on the diode (SLEEP_N high, BYPASS low) VGND_V sits at 0.51 to 0.70 V, where dom_xor3_dr_x1 with its glitch-sized keeper does not evaluate, so S and S_N both stay high where a model without BYPASS expects one low.
     - medium
     - Active on the diode is a wake step with CLK low. The restored outputs are high whenever BYPASS is low, and the macro's Verilog and Liberty functions hold BYPASS.
     - Not built yet: the macros, their logic check and the adder bench (pending row review:bypass_in_function).
   * - K3
     - A dom_maj3_x1 stage at tt does not evaluate at 0.6 V with BYPASS high, nor below about 1.2 V on the diode, so CLK to COUT fails at most points of the study's supply sweep, and the CI point could land on one of them.
     - medium
     - CLK to COUT and VGND_V in both footer modes are measured at tt and ss only. The sweep keeps to leakage and bounce, and "no evaluation" is a recorded result.
     - Not built yet: the study and a test of its report writer with a "no evaluation" point (pending row study:sweeps).
   * - K4
     - The two measured remedies (no sf Liberty, a looser truncation tolerance) take characterisation from 95 to about 48 core-minutes, and with the macro characterisation and the extracted adder bench CI comes to about 124 to 163 core-minutes, 64 to 83 min on 2 cores.
     - high
     - The budget gives leaf characterisation 20 core-minutes and macro characterisation 15. dom_xor3_dr's decks are cut first, and its tables go to 4 by 4 points if the projection stays above budget.
     - ``make test`` prints the wall, user and system time of every stage. Leaf characterisation took 16.5 to 20.1 core-minutes in four clean-clone CI runs of this change on 8 cores (95 before), one of them 0.1 over its budget, with no Liberty at sf, shorter phases, FET models only, trap with looser tolerances and 4 by 4 tables for dom_xor3_dr, and the whole CI run 24.5 to 29.1 core-minutes (doc/characterisation.md, Where the time goes). Not built yet: the macro characterisation and the adder bench.

Reading before the macros
-------------------------

Before the adder macros were built, one reviewer attacked the macros, restore_x1, the wake, standby and adder benches and their budget lines. It wired the extracted leaf cells as the adder behind the extracted sw_trimode_m15 and checked the gmin case on the landed switch bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The switch bench's operating point in sleep at tt, rerun with only gmin changed, gave a leak ratio of 7.70 % at ngspice's default of 1e-12, 0.116 % at 1e-15 and 0.108 % at 1e-16 (ss 2.69, 1.51 and 1.51 %, sf 1.95, 1.72 and 1.72 %). gmin across every floating junction carried about sixty times the true sleep current at tt, so the landed figure described the simulator and not the circuit.
     - high
     - Every bench that measures a sleep current (switch, standby and the study) runs with gmin at 1e-15 and shows that 1e-16 moves its figure by no more than a few percent.
     - The switch bench runs at gmin 1e-15, prints the gmin in force, and its post script fails a run above 1e-15 (``tests/switch_bench.test``). The 1e-16 comparison in the sw_trimode and sw_ulp sizing notes moved the sleep figures by 0.1 % or less at ss and sf and by 6.8 % at tt, all of it in the cells' substrate current, so the tt leak ratio at 1e-15 reads about 7 % high (0.116 % against 0.108 %), more than a few percent but far inside the 10 % limit. Not built yet: the standby bench and the study's leakage table (pending rows bench:standby, domino:spec:leak_ratio and study:sweeps).

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - dom_maj3_x4 at ss with state 101 held through precharge: Y rises in 48.0 ps against the table's 39.9 ps.
     - medium
     - Every clock block also evaluates from its own held operating point.
     - ``tests/held_state.test``
