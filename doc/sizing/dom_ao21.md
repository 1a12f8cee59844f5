# dom_ao21 sizing

dom_ao21 (Y = CLK & ((A1 & A2) | B1)) evaluates through A1 over A2, or through B1 alone, above a clocked foot. A1 joins `dynamic` to `n1`, A2 joins `n1` to `foot` and B1 joins `dynamic` to `foot`. B1 is the single-device path, so a glitch on it meets only the foot beneath it, and the A1-A2 pair is the slowest path to pull `dynamic` down against the keeper. Every figure below is from the Magic-extracted cells (`build/extracted`) and the kit's combined models, run by `doc/sizing/cases.tcl`.

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| A1, A2, B1 (nfet_01v8_lvt) | 0.84/0.18 | 0.84/0.18 | two fingers of 0.84/0.18 |
| foot (nfet_01v8_lvt) | 0.84/0.15 | 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| keeper (pfet_01v8) | 0.42/0.19 | 0.42/0.215 | 0.60/0.15 |
| keeper ratio | 0.47 | 0.42 | 0.43 |
| output inverter | one finger | two fingers | four fingers |

At x4 the keeper is the widest that the template has room for (0.60 um at the least length).

## Results at the chosen sizes

Worst case of each row over every vector, at each corner's worst. Glitch is taken at sf and contention at ss, as the rows ask. Sharing is the worst of the three corners.

| drive | glitch at sf (%) | vector (A1 A2 B1) | sharing (%) | pair | contention at ss (ns) | vector |
|---|---|---|---|---|---|---|
| x1 | 9.54 | 010 | 5.53 at ss | 010 then 100, raised late | 0.936 | 110 |
| x2 | 9.74 | 010 | 4.41 at ss | 010 then 100, raised late | 0.977 | 110 |
| x4 | 10.28 | 010 | 5.53 at ss | 010 then 100, raised late | 0.992 | 110 |

- x1 passes all three rows, with 0.46 points of glitch margin and 64 ps of contention margin.
- x2 passes with 0.26 points and 23 ps.
- x4 misses the glitch row by 0.28 points at the keeper room limit, and keeps 8 ps of contention margin. A stronger keeper needs a wider keeper diffusion than the 12-track template holds. This is an open finding, not a pass.

The worst glitch vector has A2 held high while A1 and B1 pulse together, so two paths leak at once. The worst contention vector is A1 = A2 = 1 with B1 low, the three-deep path. The worst sharing pair discharges `n1` through A2 in one cycle and raises A1 late in the next.

## Evaluate length

The evaluate devices were first drawn at 0.15 um. On those cells no keeper ratio from 0.2 to 0.5 met both rows at any drive: at x1 the glitch was 16.1 % at ratio 0.3 and 11.6 % at 0.5, where contention had already reached 1.065 ns. At 0.18 um the low-threshold device's roll-off is smaller, so for the same contention delay the glitch current is lower, and a narrow window opens at x1 and x2. 0.18 um is the longest that fits a gate and a contact in one 0.46 um column.

## Keeper sweep

The cells drawn at 0.18 um with ratio 0.3 were swept by changing only the keeper's W and L in a copy of each netlist, so the wiring of the swept points is that of the drawn cell. The chosen ratios were then drawn, extracted and run again for the table above.

| ratio | x1 glitch (%) | x1 contention (ns) | x2 glitch (%) | x2 contention (ns) | x4 glitch (%) | x4 contention (ns) |
|---|---|---|---|---|---|---|
| 0.30 | 12.21 | 0.808 | 11.19 | 0.891 | 13.86 | 0.837 |
| 0.35 | 11.51 | 0.838 | 10.65 | 0.927 | 12.26 | 0.891 |
| 0.40 | 10.69 | 0.867 | 10.00 | 0.961 | 10.97 | 0.942 |
| 0.43 | 10.21 | 0.891 | 9.61 | 0.988 | 10.31 | 0.985 |
| 0.45 | 9.88 | 0.912 | 9.34 | 1.012 | over room | |
| 0.50 | 9.19 | 0.972 | 8.76 | 1.079 | over room | |
| 0.55 | 8.77 | 1.043 | 8.41 | 1.154 | over room | |

Where both rows pass, the ratio is set where the two margins are about the same fraction of their limits. At x4 the room limit decides.

## Runs

```
tclsh doc/sizing/cases.tcl -function ao21 -ratios "0.3 0.35 0.4 0.45 0.5 0.55 0.6" -jobs 3
tclsh doc/sizing/cases.tcl -function ao21 -ratios "0.38 0.4 0.42 0.43" -jobs 3
tclsh doc/sizing/cases.tcl -function ao21 -chosen library -deck -jobs 3
```

The last run wrote `doc/sizing/dom_ao21_cases.sp`, which holds every case of the chosen cells in one deck with the placeholders `PDK_ROOT`, `EXTRACTED` and `CORNER`. Its sessions took 10 to 15 s for glitch and contention and 90 to 145 s for each half of the sharing pairs, one thread each, while other runs shared the machine. These are design-note runs, not the sign-off benches, which are still to be written.
