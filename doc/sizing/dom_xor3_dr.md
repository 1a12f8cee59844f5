# dom_xor3_dr sizing

dom_xor3_dr gives Y = A ^ B ^ C and its complement Y_N from dual-rail inputs. Ten evaluate devices form one shared tree above a foot of two fingers. A and A_N join `foot` to `n_a` and `n_an`. B joins `n_an` to `odd` and `n_a` to `even`, and B_N joins `n_a` to `odd` and `n_an` to `even`. C_N and C join `odd` and `even` to `dynamic`, the node of Y, and C and C_N join them to `dynamic_n`, the node of Y_N. Each dynamic node has its own precharge pfet, keeper and output inverter, and pfets on CLK precharge `odd` and `even` (MPRE_odd and MPRE_even). The keeper ratio is chosen so that the glitch row holds at sf, the sharing row at every corner and the contention row at ss with VGND raised to the active bound of 0.3 V, each with margin. Every figure below is from the Magic-extracted drawn cells (`build/extracted`) and the kit's combined models, run by `doc/sizing/cases.tcl` on 2026-12-20.

## Vectors

A vector is written with one character for each input pair, in the order A, B, C: 1 when the true rail is high, 0 when the complement is high and x when neither is. The 27 legal states are every combination of these. Each output is judged on its own dynamic node.

| cases per drive and corner | on Y | on Y_N | instances |
|---|---|---|---|
| glitch, legal vectors that leave the output low | 23 | 23 | 27 |
| contention, minimal legal vectors that make the output true | 4 | 4 | 8 |
| sharing, pairs of legal vectors whose second leaves the output low, in each sequence | 621 | 621 | 729 |

An instance serves both outputs when its vector (or the second vector of its pair) leaves both low. Sharing runs each pair three ways: raised 100 ps after CLK (rise), raised 1 ns after CLK (late), and set during precharge (set).

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| the ten evaluate devices (nfet_01v8_lvt) | 0.84/0.18 | 0.84/0.18 | 0.84/0.18 |
| foot (nfet_01v8_lvt) | two fingers of 0.84/0.15 | two fingers of 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge, one on each dynamic node (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| MPRE_odd and MPRE_even (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| keeper, one on each dynamic node (pfet_01v8) | 0.63/0.15 | 0.595/0.15 | 0.525/0.15 |
| keeper ratio | 0.9 | 0.85 | 0.75 |
| output inverter on each node | one finger | two fingers | four fingers |

The ratio is the weakest of the swept ones that leaves at least 2.5 points of glitch margin at sf, a quarter of the limit, because a stronger keeper slows every evaluation. Where the template's room of 0.80 um at the least length caps the keeper first, it is the widest that fits. x4 puts four inverter fingers on a node that one tree finger discharges, so its contention is the slowest and its keeper the weakest.

## Results at the chosen sizes

Each figure is the worst over both outputs and every vector. Glitch is taken at sf and contention at ss with VGND at 0.3 V. Sharing is taken on every legal pair in all three sequences at ss, and in the late sequence at tt and sf (see Runs).

| drive | keeper W/L (um), ratio | glitch at sf (%) | vector | margin | sharing at tt (%) | at ss (%) | at sf (%) | worst pair | contention at ss, VGND 0.3 V (ns) | vector | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1 | 0.63/0.15, 0.9 | 7.40 | Y_N, 010 | 2.60 | 1.47 | 1.28 | 1.45 | Y, 01x to 11x late | 0.734 | Y, 010 | 0.266 |
| x2 | 0.595/0.15, 0.85 | 7.44 | Y_N, 010 | 2.56 | 1.30 | 1.16 | 1.28 | Y, 01x to 11x late | 0.704 | Y, 010 | 0.296 |
| x4 | 0.525/0.15, 0.75 | 7.26 | Y_N, 010 | 2.74 | 1.10 | 1.01 | 1.08 | Y, 010 to 11x late | 0.764 | Y, 010 | 0.236 |

Every drive passes all three rows with more than 1 point of droop margin and 0.1 ns of contention margin. Contention has the least margin, 0.236 ns at x4. The two outputs are within 0.2 points or 2 ps of each other on every row.

The worst glitch vectors at sf hold one rail of every pair high and pulse the other rails, so they leave several single-device leaks open at once, as in the first sizing. The slowest contention vector is 010 on Y (A_N, B and C_N high, through `n_an`, `odd` and C_N), three devices above the two-finger foot, now that `odd` must itself be pulled down. With `odd` and `even` precharged, a discharged A-level node can take charge from `dynamic` only together with the precharged B-level node above it, and no pair droops either node by more than 1.0 to 1.5 % at any corner, against 21.54 to 36.10 % without the pfets in the first sizing. The worst pair listed (01x then 11x, raised late) leaves C on neither rail, so Y's node has no conducting path below it in the second cycle, and its droop is coupling from the inputs that rise late rather than charge sharing.

## Secondary precharge of odd and even

Without MPRE_odd and MPRE_even the drawn cells drooped 21.54 to 36.10 % at ss in the first sizing (ratio 0.35, VGND 0.6 V), on pairs that leave a B-level node and the A-level node below it discharged. Added to a copy of the extracted x1 netlist as netlist edits, the two pfets brought that to 2.96 %. The layout now draws them at every drive: two pfets standing on end above the diffusion break, which the layout widens by one column for them, with a CLK poly bar to a pad beside the Y_N stage (see the layout note). The widening cost no width at any drive (10.58, 11.50 and 13.34 um as before), because it also spares the last foot its one-column move.

The pfets cost contention, because `odd` and `even` must now be discharged through the tree. On the drawn cells with the two pfets removed from a copy of the netlist (their wiring left in place), the slowest vector at ss took 0.710 ns at x1, 0.681 ns at x2 and 0.740 ns at x4, against 0.734, 0.704 and 0.764 ns with them, 23 to 24 ps more. The netlist edit of the first sizing had cost 78 ps at x1 with VGND at 0.6 V.

## Keeper window

The sweep changes only the keepers' W and L in a copy of each extracted netlist, so the wiring of every point is that of the drawn cell. Glitch is at sf and contention at ss with VGND at 0.3 V, each the worst over both outputs.

| ratio | x1 keeper W/L (um) | x1 glitch at sf (%) | x1 contention at ss (ns) | x2 keeper W/L (um) | x2 glitch at sf (%) | x2 contention at ss (ns) | x4 keeper W/L (um) | x4 glitch at sf (%) | x4 contention at ss (ns) |
|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 0.42/0.15 | 11.02 | 0.531 | 0.42/0.15 | 10.07 | 0.558 | 0.42/0.15 | 8.52 | 0.672 |
| 0.75 | 0.525/0.15 | 8.89 | 0.611 | 0.525/0.15 | 8.32 | 0.637 | 0.525/0.15 | 7.26 | 0.764 |
| 0.85 | 0.595/0.15 | 7.85 | 0.681 | 0.595/0.15 | 7.44 | 0.705 | 0.595/0.15 | 6.60 | 0.841 |
| 0.9 | 0.63/0.15 | 7.40 | 0.734 | 0.63/0.15 | 7.05 | 0.754 | 0.63/0.15 | 6.30 | 0.897 |
| 1 | 0.7/0.15 | 6.65 | 0.881 | 0.7/0.15 | 6.38 | 0.887 | 0.7/0.15 | 5.76 | 1.046 |
| 1.1 | 0.77/0.15 | 6.05 | 1.129 | 0.77/0.15 | 5.82 | 1.107 | 0.77/0.15 | 5.28 | 1.290 |

With VGND at 0.6 V the first sizing found no window at any drive: contention missed at every ratio down to 0.1, because the three-deep path over the foot alone took more than 1.0 ns, and glitch passed only from ratio 0.6 to 0.8, where no node evaluated at ss. At 0.3 V the same path takes about 0.5 ns, and the window is open at every drive.

## Runs

```
tclsh doc/sizing/cases.tcl -function xor3 -ratios "0.6 0.75 0.85 0.9 1.0 1.1" -rows glitch contention -jobs 2
tclsh doc/sizing/cases.tcl -function xor3 -chosen library -rows glitch contention -jobs 2
tclsh doc/sizing/cases.tcl -function xor3 -chosen library -rows sharing -corners ss_100C_1v60 -step 10 -jobs 3
tclsh doc/sizing/cases.tcl -function xor3 -chosen library -rows sharing -corners tt_025C_1v80 sf_125C_1v95 -kinds late -step 10 -jobs 3
tclsh doc/sizing/cases.tcl -function xor3 -chosen library -rows contention -precharge -jobs 1
```

Glitch and contention run with a largest time step of 2 ps. Sharing is screened with a largest step of 10 ps, and every case that comes within 0.5 points of the worst droop of its output runs again at 2 ps, whose figure replaces the screened one. At tt and sf only the late sequence was run, which was the worst sequence at every drive and corner of the first sizing and at ss here. The rise and set sequences at tt and sf were not run. The sharing runs took 80 min at ss and 68 min at tt and sf, three sessions each, with up to twenty other sessions on the eight cores. The last command removes both pfets from copies of the netlists, for their cost. These are design-note runs, not the sign-off benches.
