# dom_and2 sizing

dom_and2 (Y = CLK & A & B) has a pfet_01v8 precharge device, two nfet_01v8_lvt evaluate devices in series (A above B), an nfet_01v8_lvt foot, a pfet_01v8 keeper gated by Y and an output inverter skewed high. We sized it so that one keeper ratio holds the glitch row at sf and the contention row at ss at every drive.

The figures below are schematic-level. They come from a stand-in netlist with assumed wiring, not from the signoff benches or an extracted layout, and the margins must be taken again on the extracted cell.

## Chosen sizes

| device (W/L in um) | x1 | x2 | x4 |
|---|---|---|---|
| precharge pfet_01v8 | 0.42/0.15 | 0.42/0.15 | 0.42/0.15 |
| evaluate A and B, foot, nfet_01v8_lvt | 0.84/0.15 | 0.84/0.15 | 0.84/0.15, two fingers |
| keeper pfet_01v8 | 0.42/0.25 | 0.42/0.25 | 0.50/0.15 |
| keeper ratio | 0.30 | 0.30 | 0.30 (0.298 after rounding W) |
| output pfet_01v8 | 1.0/0.15 | 2 x 1.0/0.15 | 4 x 1.0/0.15 |
| output nfet_01v8 | 0.42/0.15 | 2 x 0.42/0.15 | 4 x 0.42/0.15 |

The keeper ratio is taken over the whole evaluate device, so the two-finger x4 stack (1.68/0.15) gets a keeper W/L of 3.33 where x1 and x2 get 1.68.

x4 cannot be built with a single 0.84 um evaluate finger. Its four-finger inverter puts four times the gate load of x1 on the dynamic node, behind the same stack, and the contention delay at ss is 1.18 ns at ratio 0.3 and still 1.04 ns at ratio 0.1. The keeper is not what limits it. A second 0.84 um finger on A, B and the foot brings x4 to 0.84 ns. Every finger stays within the 0.84 um device limit, but the x4 cell gets wider, so its layout has to confirm the fit. The x4 layout now has the two fingers, and the figures from its extracted netlist are in dom_and2_cases.md.

## Results

Sweep point ratio 0.3, W_eval 0.84, W_pre 0.42 and W_nout 0.42 of `doc/sizing/dom_and2_sizing.sp`, one run per process section (tt_025C_1v80, ss_100C_1v60, sf_125C_1v95). The last column is x4 with a single evaluate finger, for comparison.

| row | case | corner | x1 | x2 | x4 | x4, one finger | limit |
|---|---|---|---|---|---|---|---|
| glitch droop (% of VDD) | A and B pulse | tt | 0.9 | 0.7 | 0.9 | 0.4 | 10 |
| | | ss | 1.0 | 0.7 | 0.9 | 0.4 | 10 |
| | | sf | 2.7 | 2.3 | 2.7 | 1.9 | 10 |
| | A high, B pulses | tt | 0.0 | 0.0 | 0.0 | 0.0 | 10 |
| | | ss | 0.0 | 0.0 | 0.0 | 0.0 | 10 |
| | | sf | 7.0 | 6.2 | 7.3 | 5.0 | 10 |
| | B high, A pulses | tt | 1.5 | 1.3 | 1.5 | 1.0 | 10 |
| | | ss | 1.3 | 1.0 | 1.2 | 0.6 | 10 |
| | | sf | 8.5 | 7.8 | 9.0 | 6.6 | 10 |
| contention delay (ns) | VGND 0.6 V | tt | 0.32 | 0.33 | 0.30 | 0.41 | 1.0 |
| | | ss | 0.80 | 0.91 | 0.84 | 1.18 | 1.0 |
| | | sf | 0.24 | 0.24 | 0.22 | 0.29 | 1.0 |
| CLK to Y, 50 % (ps) | VGND 0 V | tt | 102 | 109 | 96 | 133 | |

The margins of the chosen sizes are:

- glitch at sf, 1.0 point of VDD at x4 (9.0 %) and 1.5 points at x1 (8.5 %),
- contention at ss, 0.09 ns at x2 (0.91 ns), 0.16 ns at x4 and 0.20 ns at x1.

The worst legal glitch state is B held high while A pulses, because the pulse then has the on B device and the foot beneath it. With A held high and B pulsing, the charge is first drawn from the node between A and B, which leaves the dynamic node almost untouched at tt and ss.

Extra capacitance on the dynamic node lowers the droop and raises the contention delay. Layout parasitics will therefore move x2 towards its contention limit first.

## Sweep

Every run sweeps the keeper ratio (0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.7), W_eval (0.65, 0.84), W_pre (0.42, 0.5) and W_nout (0.42, 0.52, 0.65), 96 points in one ngspice session of about 12 min. The binding figures at W_pre 0.42 and W_nout 0.42 are below (x1 keeper shown, glitch is the worst of the three cases).

| W_eval | ratio | x1 keeper | glitch sf x1 (%) | glitch sf x4 (%) | contention ss x1 (ns) | x2 (ns) | x4 (ns) | x4, one finger (ns) |
|---|---|---|---|---|---|---|---|---|
| 0.84 | 0.1 | 0.42/0.75 | 13.7 | 13.9 | 0.74 | 0.82 | 0.71 | 1.04 |
| 0.84 | 0.2 | 0.42/0.37 | 10.0 | 11.4 | 0.75 | 0.85 | 0.75 | 1.10 |
| 0.84 | 0.25 | 0.42/0.30 | 9.0 | 10.4 | 0.77 | 0.88 | 0.79 | 1.14 |
| 0.84 | 0.3 | 0.42/0.25 | 8.5 | 9.0 | 0.80 | 0.91 | 0.84 | 1.18 |
| 0.84 | 0.35 | 0.42/0.21 | 7.5 | 7.8 | 0.84 | 0.96 | 0.91 | 1.25 |
| 0.84 | 0.4 | 0.42/0.19 | 7.0 | 6.9 | 0.87 | 1.00 | 0.98 | 1.31 |
| 0.84 | 0.5 | 0.42/0.15 | 6.1 | 5.6 | 1.01 | 1.17 | 1.19 | 1.52 |
| 0.84 | 0.7 | 0.59/0.15 | 4.2 | 3.9 | 2.05 | 2.16 | 2.17 | 2.56 |
| 0.65 | 0.1 | 0.42/0.97 | 11.6 | 11.7 | 0.89 | 1.01 | 0.85 | 1.32 |
| 0.65 | 0.2 | 0.42/0.48 | 8.9 | 9.9 | 0.89 | 1.03 | 0.91 | 1.37 |
| 0.65 | 0.3 | 0.42/0.32 | 7.3 | 8.4 | 0.95 | 1.11 | 1.01 | 1.49 |
| 0.65 | 0.4 | 0.42/0.24 | 6.4 | 6.8 | 1.04 | 1.23 | 1.19 | 1.65 |
| 0.65 | 0.5 | 0.42/0.19 | 5.5 | 5.5 | 1.22 | 1.45 | 1.49 | 1.92 |

We drew these conclusions from the sweep:

- W_eval 0.65 fails contention at x2 at every ratio, so the evaluate devices are 0.84.
- At W_eval 0.84 the window for one ratio is narrow. Glitch at x1 reaches the limit at 0.2 (10.0 %) and x4 fails at 0.25, while contention at x2 reaches 1.0 ns at 0.4. We took 0.3 to share the margin between the two rows.
- W_nout 0.52 and 0.65 lower the droop by at most 0.3 points but add up to 0.06 ns of contention at x2, so the output nfet stays at the least width.
- W_pre 0.5 moves no figure in the sweep by more than 0.02 ns or 0.1 point. We kept 0.42 for the smaller dynamic node. Precharge time was not part of this study.

## Conditions

- The dynamic node carries 1.5 fF (x1), 2 fF (x2) and 3 fF (x4) of wiring to VGND. Y carries 2, 4 and 8 fF plus the gate of one inverter at the kit's x1 sizes (pfet 1.0, nfet 0.65), on the same VGND as the cell.
- Every device has the schematic's default junction areas (0.29 um of diffusion on each side). There are no other parasitics.
- nfet bodies are on VNB at 0 V and pfet bodies on VPWR.
- Glitch rows have VGND at 0 V. The pulse rises to 30 % of VDD with 50 ps edges and a 200 ps flat top, starting 0.45 ns after CLK has risen. The droop is the lowest dynamic node voltage over the 3 ns evaluate window.
- Contention rows have A and B high at VPWR from the start, VGND at 0.6 V for the cell and its load, and CLK rising from 0 V to VPWR in 50 ps. The delay runs from CLK at 50 % to Y at 90 % of VPWR. A Y that does not get there within 3 ns is printed as -1 and counts as a failure.
- The keeper L is rounded to 0.01 um at W 0.42, and above a W/L of 2.8 the W is rounded to 0.01 um at L 0.15.
- Each run prints one `point` line per drive and sweep point. Drive `x4w` is x4 with two evaluate fingers, and `x4` is the single-finger version.
- The deck carries two placeholders, PDK_ROOT and CORNER (tt, ss or sf), because ngspice expands no environment variables.

## Runs

Each process section runs in its own ngspice session from the top of the work tree, and the three commands can run side by side, one thread each.

```sh
mkdir -p build/sizing
sed "s|PDK_ROOT|$PDK_ROOT|; s|CORNER|tt|" doc/sizing/dom_and2_sizing.sp > build/sizing/dom_and2_tt.sp && (cd build/sizing && ngspice -b dom_and2_tt.sp)
sed "s|PDK_ROOT|$PDK_ROOT|; s|CORNER|ss|" doc/sizing/dom_and2_sizing.sp > build/sizing/dom_and2_ss.sp && (cd build/sizing && ngspice -b dom_and2_ss.sp)
sed "s|PDK_ROOT|$PDK_ROOT|; s|CORNER|sf|" doc/sizing/dom_and2_sizing.sp > build/sizing/dom_and2_sf.sp && (cd build/sizing && ngspice -b dom_and2_sf.sp)
```
