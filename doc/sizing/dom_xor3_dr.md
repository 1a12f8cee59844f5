# dom_xor3_dr sizing

dom_xor3_dr gives Y = A ^ B ^ C and its complement Y_N from dual-rail inputs. Ten evaluate devices form one shared tree above a foot of two fingers. A and A_N join `foot` to `n_a` and `n_an`. B joins `n_an` to `odd` and `n_a` to `even`, and B_N joins `n_a` to `odd` and `n_an` to `even`. C_N and C join `odd` and `even` to `dynamic`, the node of Y, and C and C_N join them to `dynamic_n`, the node of Y_N. Each dynamic node has its own precharge pfet, keeper and output inverter. The drawn cells have no secondary precharge pfet. Every figure below is from the Magic-extracted cells and the kit's combined models, run by `doc/sizing/cases.tcl`.

At the library ratio of 0.35 every drive misses all three rows. No keeper ratio meets both the glitch row at sf and the contention row at ss at any drive, because contention misses at every ratio down to 0.1 and glitch passes only from 0.6 to 0.8, where the node no longer evaluates at ss. Charge sharing misses by 9 to 26 points on the drawn cells and, on dom_xor3_dr_x1, passes at ss once `odd` and `even` are precharged. These are open findings, not passes.

## Vectors

A vector is written with one character for each input pair, in the order A, B, C: 1 when the true rail is high, 0 when the complement is high and x when neither is. The 27 legal states are every combination of these. Each output is judged on its own dynamic node.

| cases per drive and corner | on Y | on Y_N | instances |
|---|---|---|---|
| glitch, legal vectors that leave the output low | 23 | 23 | 27 |
| contention, minimal legal vectors that make the output true | 4 | 4 | 8 |
| sharing, pairs of legal vectors whose second leaves the output low | 621 | 621 | 729 |

An instance serves both outputs when its vector (or the second vector of its pair) leaves both low, so 19 glitch instances and 513 sharing instances of each kind are judged twice. Sharing runs each pair three ways: raised 100 ps after CLK (rise), raised 1 ns after CLK (late), and set during precharge (set). One drive at one corner is 2,222 instances.

## Drawn sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| the ten evaluate devices (nfet_01v8_lvt) | 0.84/0.18 | 0.84/0.18 | 0.84/0.18 |
| foot (nfet_01v8_lvt) | two fingers of 0.84/0.15 | two fingers of 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge, one on each dynamic node (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| keeper, one on each dynamic node (pfet_01v8) | 0.42/0.255 | 0.42/0.255 | 0.42/0.255 |
| keeper ratio | 0.35 | 0.35 | 0.35 |
| output inverter on each node | one finger | two fingers | four fingers |

## Results at the library ratio

Keeper ratio 0.35 (0.42/0.255) at every drive, drawn cells without secondary precharge. Each figure is the worst over both outputs, every vector and, for sharing, every pair and kind.

| drive | corner | glitch (%) | output, vector | margin | sharing (%) | output, pair | margin | contention (ns) | output, vector | margin |
|---|---|---|---|---|---|---|---|---|---|---|
| x1 | tt_025C_1v80 | 2.76 | Y, 00x | 7.24 | 35.38 | Y, 00x then 101 late | -25.38 | 0.433 | Y_N, 110 | 0.567 |
| x1 | ss_100C_1v60 | 2.72 | Y, 00x | 7.28 | 36.10 | Y, 001 then 101 late | -26.10 | 1.219 | Y_N, 110 | -0.219 |
| x1 | sf_125C_1v95 | 15.91 | Y, 000 | -5.91 | 31.94 | Y, 001 then 101 late | -21.94 | 0.316 | Y_N, 110 | 0.684 |
| x2 | tt_025C_1v80 | 2.28 | Y, 00x | 7.72 | 28.37 | Y, 001 then 101 late | -18.37 | 0.455 | Y_N, 110 | 0.545 |
| x2 | ss_100C_1v60 | 2.12 | Y, 00x | 7.88 | 29.17 | Y, 001 then 101 late | -19.17 | 1.331 | Y_N, 110 | -0.331 |
| x2 | sf_125C_1v95 | 14.22 | Y, 110 | -4.22 | 25.88 | Y, 001 then 101 late | -15.88 | 0.329 | Y_N, 110 | 0.671 |
| x4 | tt_025C_1v80 | 1.61 | Y, 00x | 8.39 | 21.08 | Y, 001 then 101 late | -11.08 | 0.552 | Y_N, 110 | 0.448 |
| x4 | ss_100C_1v60 | 1.34 | Y, 00x | 8.66 | 21.54 | Y, 001 then 101 late | -11.54 | 1.660 | Y_N, 110 | -0.660 |
| x4 | sf_125C_1v95 | 11.66 | Y, 110 | -1.66 | 19.06 | Y, 001 then 101 late | -9.06 | 0.394 | Y_N, 110 | 0.606 |

The two outputs are within 0.6 points or 10 ps of each other on every row, each on the mirror of the other's worst vector (glitch on Y_N at sf: 15.81, 14.12 and 11.64 % on 001; sharing on Y_N at ss: 35.52, 28.77 and 21.09 % on 110 then 010, raised late).

## Worst vectors

The worst glitch vectors at sf have one rail of every input high, so they make the other output true. Each of them leaves three of the four paths of the judged node with two devices held on and one pulsed, so three single-device leaks open at once. For Y and 110 (A, B and C_N high) the pulse reaches B_N on the A, B_N, C_N path, A_N on the A_N, B, C_N path and C on the A, B, C path. dom_maj3's worst glitch opened two such paths, with one device pulsed on each.

The slowest contention vector is 110 on Y_N (A, B and C_N, through `n_a` and `even`) and its mirror 001 on Y (A_N, B_N and C, through `n_an` and `even`), three devices above the two-finger foot. The x4 stage puts four inverter fingers on a node that one tree finger discharges, so x4 is the slowest.

The worst sharing pair is 001 then 101 on Y, raised late, at every drive and corner but x1 at tt, where 00x then 101 leads it by 0.6 points. In the first cycle A_N and B_N discharge `n_an` and `even` (and with C high, `dynamic` too). In the second, A, B_N and C rise 1 ns into evaluate. Y_N evaluates through A, B_N and C, while on Y's side C joins `dynamic` to `even` and B_N joins `even` to `n_an`, and A_N is off. `dynamic` therefore shares its charge with two nodes that were left low, `even`, where four devices meet, and `n_an`, where three meet. The mirror pair on Y_N (110 then 010) shares with `even` and `n_a`. In every worst pair an A-level node (`n_a` or `n_an`) is discharged along with the B-level node above it.

## Keeper window

The sweep changes only the keepers' W and L in a copy of each extracted netlist. Glitch is at sf and contention at ss with VGND at 0.6 V, each the worst over both outputs. "none" marks a node that never evaluated.

| ratio | keeper W/L (um) | x1 glitch (%) | x1 contention (ns) | x2 glitch (%) | x2 contention (ns) | x4 glitch (%) | x4 contention (ns) |
|---|---|---|---|---|---|---|---|
| 0.1 | 0.42/0.9 | 24.26 | 1.092 | 20.22 | 1.163 | 15.27 | 1.420 |
| 0.15 | 0.42/0.6 | 21.72 | 1.083 | 18.41 | 1.166 | 14.22 | 1.436 |
| 0.2 | 0.42/0.45 | 19.55 | 1.095 | 16.88 | 1.186 | 13.31 | 1.468 |
| 0.25 | 0.42/0.36 | 17.94 | 1.123 | 15.71 | 1.221 | 12.60 | 1.517 |
| 0.3 | 0.42/0.3 | 16.72 | 1.166 | 14.82 | 1.271 | 12.05 | 1.582 |
| 0.35 | 0.42/0.255 | 15.91 | 1.219 | 14.22 | 1.331 | 11.68 | 1.660 |
| 0.4 | 0.42/0.225 | 14.95 | 1.274 | 13.48 | 1.391 | 11.20 | 1.735 |
| 0.45 | 0.42/0.2 | 13.98 | 1.361 | 12.70 | 1.485 | 10.69 | 1.848 |
| 0.5 | 0.42/0.18 | 13.11 | 1.486 | 12.03 | 1.614 | 10.24 | none |
| 0.6 | 0.42/0.15 | 11.99 | 1.881 | 11.16 | none | 9.66 | none |
| 0.7 | 0.49/0.15 | 10.20 | none | 9.64 | none | 8.56 | none |
| 0.8 | 0.56/0.15 | 8.91 | none | 8.48 | none | 7.69 | none |

Contention misses at every ratio, down to 0.1. Below a ratio of about 0.2 the delay stops falling (x1 reaches its least, 1.083 ns, at 0.15), because it is set by the three-deep path over the foot with VGND at 0.6 V and not by the keeper. Glitch at sf passes only from a ratio of 0.8 at x1, 0.7 at x2 and 0.6 at x4, where no node evaluates at ss. No keeper ratio meets both rows at any drive.

The library ratio of 0.35 puts x1 and x2 nearer the contention limit than the glitch limit. As in the dom_maj3 sizing note, ratios that put the two misses at about the same fraction of their limits would be 0.45 at x1 (13.98 % and 1.361 ns, 40 % and 36 % over), 0.4 at x2 (13.48 % and 1.391 ns, 35 % and 39 % over) and 0.15 at x4 (14.22 % and 1.436 ns, 42 % and 44 % over). These are proposals, not passes, and the library still holds 0.35. A ratio cannot close the contention row, so the fix has to come from the stack or the ground: the bypass across the footer's N2 that the design review names for a shut window (finding R5), or a change to the evaluate devices, which we did not try.

## Secondary precharge of odd and even

The schematic template carries optional pfets MPRE_odd and MPRE_even (VPWR to `odd` and `even`, gate CLK). The drawn cells leave them out, because the layout has no room for them beside a second output stage. To see what they buy, the sharing cases ran again at ss on copies of the extracted netlists with the two pfets added by the script's `-precharge` option. Each added pfet is the precharge pfet's own line (0.42/0.15, with its junction areas) moved onto the internal node. Its wiring and contacts are not drawn, so the copies have none of the layout parasitics that the real devices would bring, and the figures with secondary precharge are netlist edits, not drawn cells.

| drive | sharing at ss without (%) | worst pair | with odd and even (%) | worst pair | former worst pair with (%) | contention at ss without (ns) | with (ns) |
|---|---|---|---|---|---|---|---|
| x1 | 36.10 | 001 then 101 late, Y | 2.96 | 1x1 then 001 late, Y_N | 0.27 | 1.219 | 1.297 |

With `odd` and `even` precharged the worst pairs of the drawn cells fall to a fraction of a point, because `even` now arrives at evaluate charged and refills `n_an` as B_N rises. What is left is an A-level node alone: after 1x1 (A high, B neither) `n_a` is low, and 001 then joins `dynamic_n` to `odd` through C and `odd` to `n_a` through B_N. That costs 3 points, so `n_a` and `n_an` need no pfets of their own. Sharing therefore needs secondary precharge on `odd` and `even`, and with it passes at ss with about 7 points of margin.

The pfets cost contention, because the precharged `odd` and `even` must now be discharged through the tree: at x1 the slowest vector (110 on Y_N) went from 1.219 ns to 1.297 ns at ss. Glitch at ss moved by 0.1 point. The secondary precharge runs cover x1 at ss only, the corner where sharing was worst without it; the same run on x2 and x4 had not finished when this note was written. The figures at tt and sf, and the parasitics of drawn pfets, remain to be measured.

## Runs

```
tclsh doc/sizing/cases.tcl -function xor3 -ratios "0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8" -jobs 3
tclsh doc/sizing/cases.tcl -function xor3 -ratios "0.1 0.15 0.2 0.25" -jobs 3
tclsh doc/sizing/cases.tcl -function xor3 -chosen library -deck -step 10 -jobs 3
tclsh doc/sizing/cases.tcl -function xor3 -chosen library -corners ss_100C_1v60 -step 10 -precharge odd even -jobs 3
```

Glitch and contention run with a largest time step of 2 ps, as for the other cells. Sharing is 6,561 instances at each corner, so it was screened with a largest step of 10 ps, and every case that came within 0.5 points of the worst droop of its output ran again at 2 ps. The rechecked figures replace the screened ones. On 48 instances of a stand-in cell the 10 ps screen differed from 2 ps by at most 0.19 points, and on the rechecked cases here by at most 0.13 points.

The library-ratio run took 2 h 20 min on three ngspice sessions of one thread each, with other jobs on the machine: 423 decks of up to 48 instances (about 40 s each at x1 and x2, and 90 s at x4) and 56 rechecked cases. The two ratio sweeps took 12 and 6 min. The secondary precharge run was made for x1 (16 min); the run for x2 and x4 together had not finished when this note was written.

With `-deck`, the library-ratio run writes `doc/sizing/dom_xor3_dr_cases.sp` with the placeholders `PDK_ROOT`, `EXTRACTED` and `CORNER`. It holds every case of the three drives in one deck (6,666 instances, 3.8 MB), which is too large for one ngspice session to finish in useful time, so the script splits it into decks of 48 instances when it runs. At that size the deck is not committed; the third command above writes it again. These are design-note runs, not the sign-off benches.
