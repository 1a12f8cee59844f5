# dom_and2 charge sharing and contention

dom_and2 evaluates through two series nfet_01v8_lvt devices over a clocked foot. A connects `dynamic` to `stack`, B connects `stack` to `foot`, and the foot device connects `foot` to VGND. `stack` is the one internal node that can take charge from `dynamic` while the output must stay low, and the series pair is also the only path that can pull `dynamic` down against the keeper.

These runs settle two questions for the drawn cell before the signoff benches exist. They use the Magic-extracted netlists `build/extracted/dom_and2_x1.spice`, `_x2` and `_x4`, whose wiring is capacitance only (no wire resistance). They are not the signoff benches.

## Setup

Every run uses 2 ns precharge and evaluate phases, 50 ps edges on CLK and on the inputs, and VNB at 0 V. VGND is at 0 V except in the contention runs. Y is loaded with 2 fF, 4 fF and 8 fF at x1, x2 and x4. The deck `dom_and2_cases.sp` holds every drive and sequence in one transient, so one ngspice session covers one corner.

| corner | section | VPWR | temperature |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C |
| ss_100C_1v60 | ss | 1.60 V | 100 C |
| sf_125C_1v95 | sf | 1.95 V | 125 C |

The deck carries three placeholders (`PDK_ROOT`, `EXTRACTED` and `CORNER`). It is made runnable and run from the top of the work tree as below. ngspice runs inside the scratch folder because the model check writes `bsim4v5.out` into the working folder.

```
mkdir -p /tmp/dom_and2_cases
cp build/extracted/dom_and2_x*.spice /tmp/dom_and2_cases/
for corner in tt ss sf; do
  sed -e "s#PDK_ROOT#$PDK_ROOT#" -e "s#EXTRACTED#/tmp/dom_and2_cases#" -e "s/CORNER/$corner/" \
    doc/sizing/dom_and2_cases.sp > /tmp/dom_and2_cases/cases_$corner.sp
  (cd /tmp/dom_and2_cases && ngspice -b cases_$corner.sp > $corner.log 2>&1) &
done
wait
grep -h '^sharing\|^contention' /tmp/dom_and2_cases/*.log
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
| x1 | tt | 4.27 | 4.51 | 0.015 |
| x1 | ss | 5.26 | 5.68 | 0.036 |
| x1 | sf | 2.42 | 2.64 | 0.020 |
| x2 | tt | 2.94 | 3.47 | 0.013 |
| x2 | ss | 3.57 | 4.32 | 0.032 |
| x2 | sf | 1.49 | 1.97 | 0.018 |
| x4 | tt | 1.61 | 2.38 | 0.012 |
| x4 | ss | 2.00 | 2.95 | 0.026 |
| x4 | sf | 0.65 | 1.32 | 0.015 |

Note that the set sequence hides almost all of the droop, because `stack` is precharged through A to VPWR less one threshold. A sharing bench that applies its second vector in precharge therefore shows almost none of the sharing that a domino chain causes.

Most of the rise droop comes from `stack` sitting below ground (0.26 of the 0.31 fC in the hand check below). When B falls in precharge with A off, its gate overlap couples the isolated `stack` down to about -0.32 V, where subthreshold current in the low-threshold devices holds it. The signoff sharing bench must therefore drop the first vector's inputs during precharge and raise the second vector's inputs during evaluate.

## Hand check

The check takes x1 at tt in the rise sequence. `dynamic` sits at 1.827 V when A starts to rise (the CLK edge has lifted it above VPWR) and reaches its lowest point, 1.723 V, at 6.159 ns, 9 ps after A's edge ends and before the keeper has restored much. That is a drop of 0.104 V (5.8 % of VDD) from its starting level, and 4.27 % below VPWR.

Wiring capacitances are summed from the extracted netlist. Junction, overlap and gate capacitances are the ngspice operating-point values printed by the deck (`capbd`, `capbs`, `cgso`, `cgdo`, `cgg`, `css`), averaged between the instant before A rises and the lowest point.

| node | part | fF |
|---|---|---|
| stack | A source and B drain junctions | 0.58 |
| stack | B gate overlap | 0.20 |
| stack | wiring | 0.03 |
| stack | total | 0.80 |
| dynamic | wiring, except to A | 1.05 |
| dynamic | A drain junction | 0.27 |
| dynamic | precharge pfet junction and overlap | 0.20 |
| dynamic | keeper junction, overlap and channel | 0.50 |
| dynamic | output inverter gates | 1.34 |
| dynamic | total | 3.36 |
| A to the pair | A gate overlaps and A to `dynamic` wiring | 0.46 |

The plain sharing formula gives C_stack / (C_stack + C_dynamic) = 0.80 / 4.16 = 19.3 % of VDD, 4.5 times the simulated droop and 3.3 times the drop from the starting level. The formula assumes that `stack` starts at 0 V and reaches the common level with no other charge arriving, and none of that holds here:

- A's threshold (0.71 V with body effect at the lowest point) stops `stack` near 1.80 - 0.71 = 1.09 V, well short of the 1.45 V common level.
- A's rising gate injects 0.46 fF x 1.8 V = 0.82 fC into the pair through its overlaps and wiring.
- `stack` starts from -0.32 V.

With these three terms the charge taken from `dynamic` is 0.80 fF x (1.09 + 0.32) V - 0.82 fC = 0.31 fC, a drop of 0.31 fC / 3.36 fF = 0.091 V (5.1 % of VDD). This is within 15 % of the simulated 0.104 V, so the capacitances and the mechanism in the simulation are the expected ones. The plain formula is an upper bound for this cell.

## Contention

dom_and2 has one product term, so A = B = 1 is the only vector that makes Y true and is therefore the weakest legal vector. VGND is raised to 0.6 V, VNB stays at 0 V, A and B are held at VPWR, and the delay runs from CLK at 50 % to Y at 90 % of VPWR, with the loads above. The limit is 1.0 ns, and a cell that does not reach 90 % within the evaluate phase fails. The second column is the time from CLK at 50 % to `dynamic` at 50 % of VPWR.

| drive | corner | CLK to Y (ns) | CLK to dynamic (ns) |
|---|---|---|---|
| x1 | ss | 0.722 | 0.460 |
| x2 | ss | 0.813 | 0.596 |
| x4 | ss | 1.071 | 0.866 |
| x1 | tt | 0.284 | 0.121 |
| x2 | tt | 0.297 | 0.155 |
| x4 | tt | 0.369 | 0.223 |
| x1 | sf | 0.206 | 0.094 |
| x2 | sf | 0.213 | 0.120 |
| x4 | sf | 0.262 | 0.172 |

Every drive evaluates, and `dynamic` falls to VGND in every case. The three drives share one evaluate stack (0.84 um devices) and one keeper (0.42/0.25), but x4 hangs four output inverter fingers on `dynamic`. Its `dynamic` therefore falls almost twice as slowly as x1 at ss, and that fall alone takes 0.87 ns of the 1.0 ns. The output stage adds about 0.2 ns at ss at every drive.

## Conclusions

- Charge sharing passes at every corner and drive. The worst droop is 5.3 % (x1, ss) with A rising 100 ps after CLK and 5.7 % with A rising 1 ns after CLK, so the cell needs no secondary precharge pfet on `stack`.
- The hand check agrees with the simulation within 15 % once A's threshold, A's gate coupling and the negative start of `stack` are counted. The plain formula overstates the droop by 4.5 times.
- Contention passes at x1 (0.72 ns) and x2 (0.81 ns) at ss and fails at x4 (1.07 ns). The drawn x4 must change before signoff. The direct fix is a wider evaluate stack and foot at x4, where the sharing droop leaves room for more `stack` capacitance. A weaker x4 keeper would also help, but it works against the glitch row at sf. Either change needs this deck and the glitch row rerun together.
