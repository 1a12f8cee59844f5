# dom_maj3 sizing

dom_maj3 (Y = CLK & ((A & B) | (B & C) | (A & C))) is drawn as (A & B) | (C & (A | B)), five evaluate devices above a clocked foot. A joins `dynamic` to `n1` and B joins `n1` to `foot`. C joins `dynamic` to `n2`, and a second A and a second B join `n2` to `foot` in parallel. A pfet_01v8 on CLK precharges `n2` (MPRE_n2) at every drive. The keeper ratio is chosen so that the glitch row holds at sf, the sharing row at every corner and the contention row at ss with VGND raised to the active bound of 0.3 V, each with margin. Every figure below is from the Magic-extracted drawn cells (`build/extracted`) and the kit's combined models, run by `doc/sizing/cases.tcl` on 2026-12-20.

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| A, B, C and the second A and B (nfet_01v8_lvt) | 0.84/0.18 | 0.84/0.18 | two fingers of 0.84/0.18 |
| foot (nfet_01v8_lvt) | 0.84/0.15 | 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| n2 precharge, MPRE_n2 (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| keeper (pfet_01v8) | 0.455/0.15 | 0.455/0.15 | 0.80/0.15 |
| keeper ratio | 0.65 | 0.65 | 0.57 |
| output inverter | one finger | two fingers | four fingers |

The ratio is the weakest of the swept ones that leaves at least 2.5 points of glitch margin at sf, a quarter of the limit, because a stronger keeper slows every evaluation. Where the template's room of 0.80 um at the least length caps the keeper first, it is the widest that fits. At x4 the room decides.

## Results at the chosen sizes

Worst case over every legal vector (and, for sharing, every pair and the three sequences of the cases script). Glitch is taken at sf, contention at ss with VGND at 0.3 V, sharing at each corner.

| drive | keeper W/L (um), ratio | glitch at sf (%) | vector | margin | sharing at tt (%) | at ss (%) | at sf (%) | worst pair | contention at ss, VGND 0.3 V (ns) | vector | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1 | 0.455/0.15, 0.65 | 7.23 | 010 | 2.77 | 5.80 | 6.56 | 5.02 | 111 to 100 late | 0.461 | 101 | 0.539 |
| x2 | 0.455/0.15, 0.65 | 6.99 | 010 | 3.01 | 4.75 | 5.32 | 4.00 | 111 to 100 late | 0.477 | 101 | 0.523 |
| x4 | 0.8/0.15, 0.57 | 7.49 | 010 | 2.51 | 5.64 | 6.06 | 4.48 | 010 to 100 late | 0.432 | 101 | 0.568 |

Every drive passes all three rows with more than 1 point of droop margin and 0.1 ns of contention margin, x4 with the least glitch margin (2.51 points, its keeper as wide as the room allows). The worst glitch vectors hold one input high and pulse the other two, which opens two leaking paths at once (with B high, A pulses the A-B path and C pulses C over the second B). The worst contention vector is A and C high, through C and the second A, three deep. The worst sharing pair at x1 and x2 discharges `n1` and `n2` with every input high and then raises A late, so `dynamic` shares with `n1` through A. At x4 it discharges them with B and raises A late.

## Secondary precharge of n2

With B high in one cycle, B and the second B discharge `n1` and `n2`. If C then rises late in the next cycle, `dynamic` shares its charge with `n2`, which carries three device drains, two contacts and its track. The x1 and x2 cells have always drawn MPRE_n2 at the end of their chain. dom_maj3_x4 had none, because the layout had no place for it beside two evaluate fingers, and its sharing droop was 16.32 % at ss. It now stands past the chain's last VGND contact, gated by the last foot finger's poly (see the layout note), which widened the cell by one column to 9.20 um.

Whether x4 also needs `n1` precharged was probed at ss on copies of the earlier extracted cells with pfets added as netlist edits (no layout parasitics), at ratio 0.55:

| pfets on | x1 sharing at ss (%) | x2 (%) | x4 (%) | worst pair |
|---|---|---|---|---|
| n2 | 6.95 | 5.59 | 6.24 | 111 then 100 late (x1, x2), 010 then 100 late (x4) |
| n1 and n2 | 2.17 | 1.72 | 2.64 | 001 then 010 late |

With the stronger keepers of the 0.3 V sizing `n2` alone holds the row with more than 3 points of margin at every drive, so `n1` gets no pfet. The drawn figures are in the table above.

The pfet costs contention, because `n2` must now be discharged too. On the drawn cells with the pfets removed from a copy of the netlist (their wiring left in place), the slowest vector at ss took 0.445 ns at x1, 0.461 ns at x2 and 0.422 ns at x4 without the pfets, against 0.461, 0.477 and 0.432 ns with them, 10 to 16 ps more.

## Keeper window

The sweep changes only the keepers' W and L in a copy of each extracted netlist, so the wiring of every point is that of the drawn cell. Glitch is at sf and contention at ss with VGND at 0.3 V. A ratio whose keeper is wider than the room at x4 is not run. The sweep ran on the cells as drawn at ratio 0.7 (x1 and x2) and 0.57 (x4), before x1 and x2 were drawn again at 0.65, the weakest swept ratio with 2.5 points of glitch margin.

| ratio | x1 keeper W/L (um) | x1 glitch at sf (%) | x1 contention at ss (ns) | x2 keeper W/L (um) | x2 glitch at sf (%) | x2 contention at ss (ns) | x4 keeper W/L (um) | x4 glitch at sf (%) | x4 contention at ss (ns) |
|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 0.42/0.2 | 9.34 | 0.424 | 0.42/0.2 | 8.81 | 0.438 | 0.63/0.15 | 9.32 | 0.404 |
| 0.55 | 0.42/0.165 | 8.32 | 0.438 | 0.42/0.165 | 7.94 | 0.453 | 0.77/0.15 | 7.76 | 0.427 |
| 0.57 | 0.42/0.16 | 8.18 | 0.440 | 0.42/0.16 | 7.83 | 0.456 | 0.8/0.15 | 7.49 | 0.432 |
| 0.6 | 0.42/0.15 | 7.91 | 0.446 | 0.42/0.15 | 7.60 | 0.462 | over room |  |  |
| 0.65 | 0.455/0.15 | 7.23 | 0.462 | 0.455/0.15 | 6.99 | 0.477 | over room |  |  |
| 0.7 | 0.49/0.15 | 6.66 | 0.478 | 0.49/0.15 | 6.47 | 0.493 | over room |  |  |
| 0.85 | 0.595/0.15 | 5.40 | 0.535 | 0.595/0.15 | 5.29 | 0.547 | over room |  |  |
| 1 | 0.7/0.15 | 4.54 | 0.626 | 0.7/0.15 | 4.46 | 0.631 | over room |  |  |

With VGND at 0.6 V no keeper met both rows at any drive: contention stayed above 1.06 ns at every ratio that met the glitch row, because the three-deep path over the foot sees 1.0 V of gate drive less a threshold raised by 0.6 V of source-to-body bias. At 0.3 V the same path takes about half as long, and the window is open at every drive.

## Runs

```
tclsh doc/sizing/cases.tcl -function maj3 -ratios "0.45 0.55 0.57 0.6 0.65 0.7 0.85 1.0" -rows glitch contention -jobs 2
tclsh doc/sizing/cases.tcl -function maj3 -chosen library -deck -jobs 2
tclsh doc/sizing/cases.tcl -function maj3 -chosen library -rows contention -precharge -jobs 2
```

The second run wrote `doc/sizing/dom_maj3_cases.sp`, which holds every case of the chosen cells in one deck with the placeholders `PDK_ROOT`, `EXTRACTED` and `CORNER`. The third removes every secondary precharge pfet from copies of the netlists, for the cost of the pfets. The `n1` probe ran on copies of the cells extracted before this sizing, with `-precharge n2` and `-precharge n1 n2`. These are design-note runs, not the sign-off benches, which are still to be written.
