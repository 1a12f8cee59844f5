# dom_and2 noise and contention on the extracted cells

dom_and2 evaluates through two series nfet_01v8_lvt devices over a clocked foot. A connects `dynamic` to `stack`, B connects `stack` to `foot`, and the foot device connects `foot` to VGND. `stack` is the one internal node that can take charge from `dynamic` while the output must stay low, and the series pair is also the only path that can pull `dynamic` down against the keeper.

These runs take charge sharing, contention, glitch and the CLK to Y delay of the drawn cells before the signoff benches exist. They use the Magic-extracted netlists `build/extracted/dom_and2_x1.spice`, `_x2` and `_x4`, whose wiring is capacitance only (no wire resistance). They are not the signoff benches, and the signoff rows are still to be run on the extracted cells.

| drive | A, B and foot (nfet_01v8_lvt, W/L in um) | keeper (pfet_01v8) | output inverter | Y load |
|---|---|---|---|---|
| x1 | 0.84/0.15 | 0.42/0.25 | one finger | 2 fF |
| x2 | 0.84/0.15 | 0.42/0.25 | two fingers | 4 fF |
| x4 | two fingers of 0.84/0.15 | 0.505/0.15 | four fingers | 8 fF |

The x4 netlist is the redrawn cell with two evaluate fingers. A, B and the foot each have two 0.84 um fingers, mirrored about the drain contact of `dynamic`, and the two halves of `stack` and `foot` are joined on met2. The keeper ratio is 0.3 at every drive and is taken over the two-finger device at x4. The x1 and x2 netlists have the same devices as the previous extraction. Their wiring capacitances moved slightly, which moves their figures by at most 0.06 points of droop and 0.015 ns of contention delay.

## Setup

Every run uses 2 ns precharge and evaluate phases, 50 ps edges on CLK and on the inputs, and VNB at 0 V. VGND is at 0 V except in the contention runs. Y carries the loads in the table above. The deck `dom_and2_cases.sp` holds every drive and case in one transient, so one ngspice session covers one corner.

| corner | section | VPWR | temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |
| sf_125C_1v95 | sf | 1.95 V | 125 C |

The deck carries three placeholders (`PDK_ROOT`, `EXTRACTED` and `CORNER`). It is made runnable and run from the top of the work tree as below. ngspice runs inside the scratch folder because the model check writes `bsim4v5.out` into the working folder.

```
mkdir -p build/sizing/cases
cp build/extracted/dom_and2_x*.spice build/sizing/cases/
for corner in tt ss sf; do
  sed -e "s#PDK_ROOT#$PDK_ROOT#" -e "s#EXTRACTED#$PWD/build/sizing/cases#" -e "s/CORNER/$corner/" \
    doc/sizing/dom_and2_cases.sp > build/sizing/cases/cases_$corner.sp
  (cd build/sizing/cases && ngspice -b cases_$corner.sp > $corner.log 2>&1) &
done
wait
grep -h '^sharing\|^contention\|^glitch\|^clk_to_y' build/sizing/cases/*.log
```

## Charge sharing

The first evaluate phase discharges `stack` through B and the foot (A = 0, B = 1). The second leaves the output low (A = 1, B = 0). Three sequences apply these two vectors.

| sequence | first cycle | second cycle |
|---|---|---|
| rise | B rises 100 ps after CLK and falls 100 ps after CLK falls | A rises 100 ps after CLK |
| late | as rise | A rises 1 ns after CLK |
| set | B is set during precharge | B falls and A rises during precharge |

The rise sequence is the domino case, where inputs are low through precharge and rise during evaluate. The set sequence applies each vector while CLK is low, so A precharges `stack` before evaluate. The late sequence shows the same pair once the CLK coupling on `dynamic` has bled off.

Droop is the lowest point of `dynamic` over the second evaluate phase, below VPWR, in % of VDD. The limit is 10 %.

| drive | corner | rise | late | set |
|---|---|---|---|---|
| x1 | tt | 4.31 | 4.54 | 0.015 |
| x1 | ss | 5.29 | 5.71 | 0.036 |
| x1 | sf | 2.46 | 2.68 | 0.020 |
| x2 | tt | 3.00 | 3.50 | 0.013 |
| x2 | ss | 3.63 | 4.35 | 0.032 |
| x2 | sf | 1.54 | 2.01 | 0.018 |
| x4 | tt | 7.29 | 7.83 | 0.013 |
| x4 | ss | 8.03 | 8.74 | 0.025 |
| x4 | sf | 5.53 | 6.01 | 0.020 |

Note that the set sequence hides almost all of the droop, because `stack` is precharged through A to VPWR less one threshold. A sharing bench that applies its second vector in precharge therefore shows almost none of the sharing that a domino chain causes.

Most of the rise droop comes from `stack` sitting below ground (0.26 of the 0.32 fC in the hand check below). When B falls in precharge with A off, its gate overlap couples the isolated `stack` down to about -0.32 V, where subthreshold current in the low-threshold devices holds it. The signoff sharing bench must therefore drop the first vector's inputs during precharge and raise the second vector's inputs during evaluate.

x4 shares the most charge. Its `stack` joins two A sources and two B drains on met2 and carries 0.99 fF of wiring (0.37 fF of it to `foot` and 0.25 fF to `dynamic`), where x1 and x2 carry 0.02 fF. The larger `dynamic` of x4 does not make up for it.

## Hand check

The check takes x1 at tt in the rise sequence. `dynamic` sits at 1.826 V when A starts to rise (the CLK edge has lifted it above VPWR) and reaches its lowest point, 1.722 V, at 6.159 ns, 9 ps after A's edge ends and before the keeper has restored much. That is a drop of 0.103 V (5.7 % of VDD) from its starting level, and 4.31 % below VPWR.

Wiring capacitances are summed from the extracted netlist. Junction, overlap and gate capacitances are the ngspice operating-point values printed by the deck (`capbd`, `capbs`, `cgso`, `cgdo`, `cgg`, `css`), averaged between the instant before A rises and the lowest point.

| node | part | fF |
|---|---|---|
| stack | A source and B drain junctions | 0.58 |
| stack | B gate overlap | 0.20 |
| stack | wiring | 0.02 |
| stack | total | 0.80 |
| dynamic | wiring, except to A | 1.11 |
| dynamic | A drain junction | 0.27 |
| dynamic | precharge pfet junction and overlap | 0.20 |
| dynamic | keeper junction, overlap and channel | 0.50 |
| dynamic | output inverter gates and overlaps | 1.34 |
| dynamic | total | 3.43 |
| A to the pair | A gate overlaps and A to `dynamic` wiring | 0.45 |

The plain sharing formula gives C_stack / (C_stack + C_dynamic) = 0.80 / 4.23 = 18.9 % of VDD, 4.4 times the simulated droop and 3.3 times the drop from the starting level. The formula assumes that `stack` starts at 0 V and reaches the common level with no other charge arriving, and none of that holds here:

- A's threshold (0.71 V with body effect at the lowest point) stops `stack` near 1.80 - 0.71 = 1.09 V, well short of the 1.46 V common level.
- A's rising gate injects 0.45 fF x 1.8 V = 0.81 fC into the pair through its overlaps and wiring.
- `stack` starts from -0.32 V.

With these three terms the charge taken from `dynamic` is 0.80 fF x (1.09 + 0.32) V - 0.81 fC = 0.32 fC, a drop of 0.32 fC / 3.43 fF = 0.093 V (5.2 % of VDD). This is about 10 % below the simulated 0.103 V, so the capacitances and the mechanism in the simulation are the expected ones. The plain formula is an upper bound for this cell.

## Contention

dom_and2 has one product term, so A = B = 1 is the only vector that makes Y true and is therefore the weakest legal vector. VGND is raised to 0.6 V, VNB stays at 0 V, A and B are held at VPWR, and the delay runs from CLK at 50 % to Y at 90 % of VPWR. The limit is 1.0 ns, and a cell that does not reach 90 % within the evaluate phase fails. The second column is the time from CLK at 50 % to `dynamic` at 50 % of VPWR.

| drive | corner | CLK to Y (ns) | CLK to dynamic (ns) |
|---|---|---|---|
| x1 | ss | 0.737 | 0.469 |
| x2 | ss | 0.824 | 0.605 |
| x4 | ss | 0.793 | 0.593 |
| x1 | tt | 0.289 | 0.122 |
| x2 | tt | 0.300 | 0.156 |
| x4 | tt | 0.286 | 0.151 |
| x1 | sf | 0.209 | 0.095 |
| x2 | sf | 0.215 | 0.121 |
| x4 | sf | 0.203 | 0.115 |

Every drive evaluates, and `dynamic` falls to VGND in every case. The second evaluate finger gives x4 twice the pull-down of x1 and x2 for four times their output gate load, so its `dynamic` falls about as fast as x2's. x2 is the slowest drive at ss. The output stage adds about 0.2 ns at ss at every drive.

## Glitch

VGND is at 0 V. During the first evaluate phase an input pulse rises to 30 % of VDD with 50 ps edges, stays flat for 200 ps and falls again, so it lasts 300 ps from start to end. It starts 0.45 ns after CLK reaches VPWR. An input that does not pulse is held at VPWR through precharge and evaluate. Droop is the lowest point of `dynamic` over the evaluate phase, below VPWR, in % of VDD, and the limit is 10 %.

| drive | corner | A and B pulse | A high, B pulses | B high, A pulses |
|---|---|---|---|---|
| x1 | tt | 1.38 | 0.06 | 1.79 |
| x1 | ss | 1.47 | 0.11 | 1.69 |
| x1 | sf | 3.04 | 7.37 | 8.65 |
| x2 | tt | 1.08 | 0.04 | 1.56 |
| x2 | ss | 1.10 | 0.08 | 1.32 |
| x2 | sf | 2.72 | 6.73 | 8.15 |
| x4 | tt | 1.36 | 0.18 | 1.74 |
| x4 | ss | 1.39 | 0.17 | 1.49 |
| x4 | sf | 3.17 | 7.47 | 9.22 |

The worst state is B held high while A pulses, because A then has the on B device and the foot beneath it. With A held high, `stack` is precharged through A (to 1.57 V at tt and 1.82 V at sf) and B must first discharge it, which leaves `dynamic` almost untouched at tt and ss. Every lowest point falls at the end of the pulse, between 2.75 ns and 2.80 ns, and Y stays below 10 mV in every glitch run.

## CLK to Y

The delay runs from CLK at 50 % to Y at 50 % of VPWR at tt, with VGND at 0 V and A and B at VPWR before CLK rises.

| drive | Y load | CLK to Y (ps) |
|---|---|---|
| x1 | 2 fF | 91 |
| x2 | 4 fF | 97 |
| x4 | 8 fF | 91 |

The loads are plain capacitors, so these figures are not directly comparable with the schematic runs, whose loads also held a kit inverter gate.

## Conclusions

Every figure passes its limit at every drive and corner. The worst case of each row and its margin to the limit are below (sharing over the three sequences, glitch over the three input states).

| drive | corner | sharing (%) | margin | glitch (%) | margin | contention (ns) | margin |
|---|---|---|---|---|---|---|---|
| x1 | tt | 4.54 | 5.46 | 1.79 | 8.21 | 0.289 | 0.711 |
| x1 | ss | 5.71 | 4.29 | 1.69 | 8.31 | 0.737 | 0.263 |
| x1 | sf | 2.68 | 7.32 | 8.65 | 1.35 | 0.209 | 0.791 |
| x2 | tt | 3.50 | 6.50 | 1.56 | 8.44 | 0.300 | 0.700 |
| x2 | ss | 4.35 | 5.65 | 1.32 | 8.68 | 0.824 | 0.176 |
| x2 | sf | 2.01 | 7.99 | 8.15 | 1.85 | 0.215 | 0.785 |
| x4 | tt | 7.83 | 2.17 | 1.74 | 8.26 | 0.286 | 0.714 |
| x4 | ss | 8.74 | 1.26 | 1.49 | 8.51 | 0.793 | 0.207 |
| x4 | sf | 6.01 | 3.99 | 9.22 | 0.78 | 0.203 | 0.797 |

- Charge sharing is worst at ss in the late sequence. x1 and x2 keep more than 4 points of margin. x4 keeps 1.26 points (8.74 %), because the met2 join and the second finger load `stack`. No drive needs a secondary precharge pfet on `stack`, but a change that adds capacitance to the x4 `stack` needs this deck rerun.
- Contention is worst at ss. x2 has the least margin (0.824 ns, 0.18 ns to spare), then x4 (0.793 ns) and x1 (0.737 ns). The two-finger stack brings x4 inside the limit, where the single-finger x4 extraction took 1.07 ns.
- Glitch is worst at sf with B high and A pulsing. x4 has the least margin (9.22 %, 0.78 points), then x1 (8.65 %) and x2 (8.15 %). At tt and ss no state droops by more than 1.8 %.
- The hand check agrees with the simulation within about 10 % once A's threshold, A's gate coupling and the negative start of `stack` are counted. The plain formula overstates the droop by 4.4 times.
- No figure is within 0.5 points (sharing and glitch) or 0.05 ns (contention) of its limit.

## The redrawn cells

dom_and2 is now drawn by the network-driven layout procedure (see the layout note), so its wiring changed. `doc/sizing/cases.tcl -function and2 -chosen library` on the redrawn cells, with the vectors of the second plan review and a third sharing kind that raises the second state 1 ns after CLK, gives:

| drive | glitch at sf (%) | sharing at ss (%) | contention at ss (ns) |
|---|---|---|---|
| x1 | 8.66 | 6.71 | 0.739 |
| x2 | 8.15 | 5.11 | 0.826 |
| x4 | 9.17 | 7.20 | 0.800 |

Every row passes. The worst glitch state is still B high with A pulsing, and the worst sharing pair is 01 then 10 with A raised late. The figures above this section are those of the earlier drawing and are kept as they were run.
