# dom_maj3 sizing

dom_maj3 (Y = CLK & ((A & B) | (B & C) | (A & C))) is drawn as (A & B) | (C & (A | B)), five evaluate devices above a clocked foot. A joins `dynamic` to `n1` and B joins `n1` to `foot`. C joins `dynamic` to `n2`, and a second A and a second B join `n2` to `foot` in parallel. At x1 and x2 a pfet_01v8 on CLK precharges `n2` (MPRE_n2). Every figure below is from the Magic-extracted cells (`build/extracted`) and the kit's combined models, run by `doc/sizing/cases.tcl`.

No keeper ratio meets both the glitch row at sf and the contention row at ss, at any drive. The chosen ratios put the two misses at about the same fraction of their limits.

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| A, B, C and the second A and B (nfet_01v8_lvt) | 0.84/0.18 | 0.84/0.18 | two fingers of 0.84/0.18 |
| foot (nfet_01v8_lvt) | 0.84/0.15 | 0.84/0.15 | two fingers of 0.84/0.15 |
| precharge (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| n2 precharge (pfet_01v8) | 0.42/0.15 | 0.42/0.15 | none |
| keeper (pfet_01v8) | 0.42/0.245 | 0.42/0.32 | 0.56/0.15 |
| keeper ratio | 0.37 | 0.28 | 0.40 |
| output inverter | one finger | two fingers | four fingers |

## Results at the chosen sizes

| drive | glitch at sf (%) | vector (A B C) | sharing (%) | pair | contention at ss (ns) | vector |
|---|---|---|---|---|---|---|
| x1 | 10.70 | 010 | 7.41 at ss | 111 then 100, raised late | 1.069 | 101 |
| x2 | 10.80 | 010 | 6.04 at ss | 111 then 100, raised late | 1.092 | 101 |
| x4 | 10.37 | 010 | 16.32 at ss | 010 then 001, raised late | 1.063 | 101 |

Every drive misses the glitch row by 0.4 to 0.8 points and the contention row by 63 to 92 ps. x4 also misses the sharing row. These are open findings, not passes.

The worst glitch vectors hold one input high and pulse the other two, which opens two leaking paths at once (with B high, A pulses the A-B path and C pulses C over the second B). The worst contention vector is A and C high, through C and the second A, three deep.

## Why the window is shut

The keeper must hold `dynamic` against two pulsed paths at sf and still give way to one three-deep path at ss with VGND at 0.6 V. At x1 a ratio of 0.43 brings the glitch to 9.68 % but contention to 1.118 ns, and a ratio of 0.20 brings contention to 0.993 ns with 13.9 % of glitch. We tried these without finding a window:

- Evaluate length 0.18 um, the longest that the column pitch fits with a contact between every gate. Drawn at 0.15 um, x1 gave 15.2 % and 0.917 ns at ratio 0.3, and 11.0 % and 1.18 ns at 0.5. A netlist probe with the five devices rewritten to 0.25 um (not a drawn cell, no n2 pfet) still found none: 10.1 % at 0.999 ns and 9.6 % at 1.048 ns.
- A keeper up to the template's room at x4 (0.60 um wide).

The design review's answer to a shut window (finding R5) is a bypass across the footer's N2 device, which lowers the active virtual ground and belongs to the switch work. Until then these rows stay open in `signoff/pending` with these figures.

## Secondary precharge of n2

With B high in one cycle, B and the second B discharge `n1` and `n2`. If C then rises late in the next cycle, `dynamic` shares its charge with `n2`, which carries three device drains, two contacts and its met2 track. Without the n2 pfet this pair drooped `dynamic` by 20.2 % (x1), 15.9 % (x2) and 15.0 % (x4) at ss, drawn at 0.15 um with ratio 0.3. With it, the worst pair at x1 and x2 becomes the smaller `n1` (7.4 % and 6.0 %). The pfet costs contention, because `n2` must now be discharged too: at x1 and ratio 0.4 the delay went from 0.986 ns (lengths rewritten to 0.18 um in the netlist, no pfet) to 1.093 ns (drawn at 0.18 um, with the pfet).

At x4 a netlist probe with the pfet added gave 13.4 %, with `n1` then the worst node, so x4 would need both nodes precharged. The layout procedure has no place for the pfet beside the two evaluate fingers (see the layout note, section Evaluate length and secondary precharge), so dom_maj3_x4 has none and misses the sharing row.

## Keeper sweep

Drawn cells at 0.18 um, ratio 0.3, with the n2 pfet at x1 and x2, swept by changing only the keeper's W and L in a copy of each netlist. The x4 columns come from an earlier drawing of dom_maj3_x4 with its foot folded into a diffusion of its own; the redrawn x4 at the chosen ratio gives the results above.

| ratio | x1 glitch (%) | x1 contention (ns) | x2 glitch (%) | x2 contention (ns) | x4 glitch (%) | x4 contention (ns) |
|---|---|---|---|---|---|---|
| 0.20 | 13.90 | 0.993 | 12.28 | 1.053 | 15.04 | 0.886 |
| 0.25 | 12.54 | 1.008 | 11.29 | 1.074 | 13.78 | 0.917 |
| 0.30 | 11.55 | 1.033 | 10.55 | 1.104 | 12.97 | 0.953 |
| 0.35 | 10.89 | 1.063 | 10.05 | 1.140 | 11.59 | 1.010 |
| 0.40 | 10.12 | 1.093 | 9.45 | 1.174 | 10.61 | 1.064 |
| 0.43 | 9.68 | 1.118 | 9.09 | 1.202 | 10.09 | 1.108 |
| 0.50 | 8.73 | 1.202 | 8.30 | 1.293 | over room | |

## Runs

```
tclsh doc/sizing/cases.tcl -function maj3 -ratios "0.2 0.25 0.3 0.35 0.4 0.45 0.5" -jobs 3
tclsh doc/sizing/cases.tcl -function maj3 -ratios "0.37 0.38 0.4 0.43" -jobs 3
tclsh doc/sizing/cases.tcl -function maj3 -chosen library -deck -jobs 3
```

The last run wrote `doc/sizing/dom_maj3_cases.sp` with the placeholders `PDK_ROOT`, `EXTRACTED` and `CORNER`. Its sharing sessions (48 instances) took 3 to 4 min each, one thread, with other runs on the machine. The n2 probe and the 0.25 um probe ran on copies of the extracted netlists with a device added or lengths rewritten, not on drawn cells. These are design-note runs, not the sign-off benches, which are still to be written.
