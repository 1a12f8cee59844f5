# dom_and2 sizing

dom_and2 (Y = CLK & A & B) has a pfet_01v8 precharge device, two nfet_01v8_lvt evaluate devices in series (A above B, joined at `stack`), an nfet_01v8_lvt foot, a pfet_01v8 keeper gated by Y and an output inverter skewed high. The keeper ratio is chosen so that the glitch row holds at sf, the sharing row at every corner and the contention row at ss with VGND raised to the active bound of 0.3 V, each with margin. Every figure below is from the Magic-extracted drawn cells (`build/extracted`) and the kit's combined models, run by `doc/sizing/cases.tcl` on 2026-12-20.

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| A, B and foot (nfet_01v8_lvt) | 0.84/0.15 | 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| keeper (pfet_01v8) | 0.42/0.185 | 0.42/0.215 | 0.67/0.15 |
| keeper ratio | 0.4 | 0.35 | 0.4 |
| output inverter | one finger | two fingers | four fingers |

The ratio is the weakest of the swept ones that leaves at least 2.5 points of glitch margin at sf, a quarter of the limit, because a stronger keeper slows every evaluation. Where the template's room of 0.80 um at the least length caps the keeper first, it is the widest that fits.

## Results at the chosen sizes

Worst case over every legal vector (and, for sharing, every pair and the three sequences of the cases script). Glitch is taken at sf, contention at ss with VGND at 0.3 V, sharing at each corner.

| drive | keeper W/L (um), ratio | glitch at sf (%) | vector | margin | sharing at tt (%) | at ss (%) | at sf (%) | worst pair | contention at ss, VGND 0.3 V (ns) | vector | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1 | 0.42/0.185, 0.4 | 7.00 | 01 | 3.00 | 5.25 | 6.47 | 3.56 | 01 to 10 late | 0.303 | 11 | 0.697 |
| x2 | 0.42/0.215, 0.35 | 7.44 | 01 | 2.56 | 4.21 | 5.04 | 2.75 | 01 to 10 late | 0.314 | 11 | 0.686 |
| x4 | 0.67/0.15, 0.4 | 7.02 | 01 | 2.98 | 5.70 | 6.62 | 4.11 | 01 to 10 late | 0.308 | 11 | 0.692 |

Every drive passes all three rows with more than 1 point of droop margin and 0.1 ns of contention margin. The worst glitch holds B high while A pulses, so the pulse meets the on B device and the foot beneath it. The worst sharing pair discharges `stack` through B in one cycle and raises A in the next. Contention is A and B high, the only vector that makes Y true.

## Keeper window

The sweep changes only the keepers' W and L in a copy of each extracted netlist, so the wiring of every point is that of the drawn cell. Glitch is at sf and contention at ss with VGND at 0.3 V.

| ratio | x1 keeper W/L (um) | x1 glitch at sf (%) | x1 contention at ss (ns) | x2 keeper W/L (um) | x2 glitch at sf (%) | x2 contention at ss (ns) | x4 keeper W/L (um) | x4 glitch at sf (%) | x4 contention at ss (ns) |
|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 0.42/0.25 | 8.66 | 0.293 | 0.42/0.25 | 8.15 | 0.309 | 0.505/0.15 | 9.16 | 0.290 |
| 0.35 | 0.42/0.215 | 7.79 | 0.297 | 0.42/0.215 | 7.44 | 0.314 | 0.59/0.15 | 7.94 | 0.298 |
| 0.4 | 0.42/0.185 | 7.00 | 0.303 | 0.42/0.185 | 6.76 | 0.322 | 0.67/0.15 | 7.02 | 0.308 |
| 0.45 | 0.42/0.165 | 6.54 | 0.309 | 0.42/0.165 | 6.36 | 0.329 | 0.755/0.15 | 6.24 | 0.319 |
| 0.6 | 0.505/0.15 | 5.03 | 0.344 | 0.505/0.15 | 4.95 | 0.364 | over room |  |  |
| 0.75 | 0.63/0.15 | 3.93 | 0.399 | 0.63/0.15 | 3.89 | 0.418 | over room |  |  |

With VGND at 0.3 V the window is wide at every drive. The first sizing took contention with VGND at 0.6 V, where a schematic sweep gave 0.80 to 0.91 ns at ratio 0.3 and the ratio was held there (keeper 0.42/0.25 at x1 and x2). Its schematic sweep deck and its runs on the first extracted cells are in the history of `doc/sizing/`, and this note replaces them.

## Runs

```
tclsh doc/sizing/cases.tcl -function and2 -ratios "0.3 0.35 0.4 0.45 0.6 0.75" -rows glitch contention -jobs 2
tclsh doc/sizing/cases.tcl -function and2 -chosen library -deck -jobs 2
```

The second run wrote `doc/sizing/dom_and2_cases.sp`, which holds every case of the chosen cells in one deck with the placeholders `PDK_ROOT`, `EXTRACTED` and `CORNER`. Its sessions took 20 to 30 s for glitch and contention and 124 to 192 s for sharing, one thread each, with up to twenty other sessions on the eight cores. These are design-note runs, not the sign-off benches, which are still to be written.
