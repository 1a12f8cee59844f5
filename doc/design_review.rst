Design review findings
======================

The plan of the library was read by three reviewers before any design work, a second reading added five cases, and a third reading of the changed plan added four. This table keeps each finding with the run or test that covers it. Where that run belongs to a part of the library that is not built yet, the row says so, and the part stands in ``signoff/pending``.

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

These cases came from reading the plan and the specification. Each was checked against dom_and2 where the cell serves, and the runs are named in the row.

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
