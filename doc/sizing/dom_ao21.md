# dom_ao21 sizing

dom_ao21 (Y = CLK & ((A1 & A2) | B1)) evaluates through A1 over A2, or through B1 alone, above a clocked foot. A1 joins `dynamic` to `n1`, A2 joins `n1` to `foot` and B1 joins `dynamic` to `foot`. B1 is the single-device path, so a glitch on it meets only the foot beneath it, and the A1-A2 pair is the slowest path to pull `dynamic` down against the keeper. The keeper ratio is chosen so that the glitch row holds at sf, the sharing row at every corner and the contention row at ss with VGND raised to the active bound of 0.3 V, each with margin. Every figure below is from the Magic-extracted drawn cells (`build/extracted`) and the kit's combined models, run by `doc/sizing/cases.tcl` on 2026-12-20.

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| A1, A2, B1 (nfet_01v8_lvt) | 0.84/0.18 | 0.84/0.18 | two fingers of 0.84/0.18 |
| foot (nfet_01v8_lvt) | 0.84/0.15 | 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| keeper (pfet_01v8) | 0.49/0.15 | 0.455/0.15 | 0.80/0.15 |
| keeper ratio | 0.7 | 0.65 | 0.57 |
| output inverter | one finger | two fingers | four fingers |

The ratio is the weakest of the swept ones that leaves at least 2.5 points of glitch margin at sf, a quarter of the limit, because a stronger keeper slows every evaluation. Where the template's room of 0.80 um at the least length caps the keeper first, it is the widest that fits. At x4 the room decides. That room was 0.60 um before the tap was cut above a tall keeper's gate pad (see the layout note), and at 0.60/0.15 the x4 glitch was 10.28 %, over the limit.

## Results at the chosen sizes

Worst case over every legal vector (and, for sharing, every pair and the three sequences of the cases script). Glitch is taken at sf, contention at ss with VGND at 0.3 V, sharing at each corner.

| drive | keeper W/L (um), ratio | glitch at sf (%) | vector | margin | sharing at tt (%) | at ss (%) | at sf (%) | worst pair | contention at ss, VGND 0.3 V (ns) | vector | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1 | 0.49/0.15, 0.7 | 7.00 | 010 | 3.00 | 4.13 | 5.00 | 2.91 | 010 to 100 late | 0.392 | 110 | 0.608 |
| x2 | 0.455/0.15, 0.65 | 7.37 | 010 | 2.63 | 3.46 | 4.10 | 2.36 | 010 to 100 late | 0.399 | 110 | 0.601 |
| x4 | 0.8/0.15, 0.57 | 7.86 | 010 | 2.14 | 4.39 | 5.06 | 3.17 | 010 to 100 late | 0.372 | 110 | 0.628 |

Every drive passes all three rows with more than 1 point of droop margin and 0.1 ns of contention margin. x4 has the least glitch margin, 2.14 points, under the 2.5 points of the other drives because its keeper is as wide as the room allows. The worst glitch vector holds A2 high while A1 and B1 pulse together, so two paths leak at once. The worst contention vector is A1 = A2 = 1 with B1 low, the three-deep path. The worst sharing pair discharges `n1` through A2 in one cycle and raises A1 in the next.

## Keeper window

The sweep changes only the keepers' W and L in a copy of each extracted netlist, so the wiring of every point is that of the drawn cell. Glitch is at sf and contention at ss with VGND at 0.3 V. A ratio whose keeper is wider than the room at x4 is not run. The sweep ran on the cells as drawn at ratio 0.7 (x1 and x2) and 0.57 (x4), before x2 was drawn again at 0.65, the weakest swept ratio with 2.5 points of glitch margin.

| ratio | x1 keeper W/L (um) | x1 glitch at sf (%) | x1 contention at ss (ns) | x2 keeper W/L (um) | x2 glitch at sf (%) | x2 contention at ss (ns) | x4 keeper W/L (um) | x4 glitch at sf (%) | x4 contention at ss (ns) |
|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 0.42/0.2 | 9.86 | 0.342 | 0.42/0.2 | 9.31 | 0.361 | 0.63/0.15 | 9.82 | 0.345 |
| 0.55 | 0.42/0.165 | 8.76 | 0.355 | 0.42/0.165 | 8.39 | 0.376 | 0.77/0.15 | 8.16 | 0.367 |
| 0.57 | 0.42/0.16 | 8.61 | 0.357 | 0.42/0.16 | 8.27 | 0.379 | 0.8/0.15 | 7.86 | 0.372 |
| 0.6 | 0.42/0.15 | 8.33 | 0.362 | 0.42/0.15 | 8.02 | 0.385 | over room |  |  |
| 0.65 | 0.455/0.15 | 7.60 | 0.377 | 0.455/0.15 | 7.37 | 0.399 | over room |  |  |
| 0.7 | 0.49/0.15 | 7.00 | 0.392 | 0.49/0.15 | 6.82 | 0.414 | over room |  |  |
| 0.85 | 0.595/0.15 | 5.67 | 0.446 | 0.595/0.15 | 5.56 | 0.466 | over room |  |  |
| 1 | 0.7/0.15 | 4.76 | 0.535 | 0.7/0.15 | 4.68 | 0.548 | over room |  |  |

With VGND at 0.6 V the first sizing found contention of 0.94 to 0.99 ns at the ratios that met the glitch row, so its window was narrow at x1 and x2 and shut at x4. At 0.3 V the keeper can be made strong enough for the glitch row with half the contention limit left.

## Evaluate length

The evaluate devices were first drawn at 0.15 um. On those cells no keeper ratio from 0.2 to 0.5 met both rows at any drive with VGND at 0.6 V. At 0.18 um the low-threshold device's roll-off is smaller, so for the same contention delay the glitch current is lower. 0.18 um is the longest that fits a gate and a contact in one 0.46 um column.

## Runs

```
tclsh doc/sizing/cases.tcl -function ao21 -ratios "0.45 0.55 0.57 0.6 0.65 0.7 0.85 1.0" -rows glitch contention -jobs 2
tclsh doc/sizing/cases.tcl -function ao21 -chosen library -deck -jobs 2
```

The second run wrote `doc/sizing/dom_ao21_cases.sp`, which holds every case of the chosen cells in one deck with the placeholders `PDK_ROOT`, `EXTRACTED` and `CORNER`. These are design-note runs, not the sign-off benches, which are still to be written.
