# sw_ulp sizing

sw_ulp is the ULP-diode footer of the ground-bounce paper, section III.A, with our bypass N3 across the diode. N1 (nfet_01v8, L = 0.5 um, gate SLEEP_N) joins VGND_V to VMID. The ULP diode runs from VMID to VGND through MID: P2 (pfet_01v8_lvt, source VMID, drain MID, gate VGND, n-well on VMID) and N2 (nfet_01v8_lvt, drain MID, source VGND, gate VMID). C1 is a gate capacitor from VMID to VGND, N3 (nfet_01v8, gate BYPASS) joins VMID to VGND, and the wait pfets P1 and P3 (pfet_01v8_hvt, well VBP) join VGND_V to VGND, P1 on WAIT1_N and P3 on WAIT2_N. The sizes were chosen with the switch bench at tt_025C_1v80, ss_100C_1v60 and sf_125C_1v95, so that switch.bounce_mv, switch.active_vgnd_v and switch.leak_ratio_pct hold at every corner with margin, as for sw_trimode.

## Chosen sizes

| item | size |
|---|---|
| N1, nfet_01v8 | W = 50 um, L = 0.5 um (w_switch) |
| P2, pfet_01v8_lvt | W = 50 um, L = 0.35 um (w_diode) |
| N2, nfet_01v8_lvt | W = 50 um, L = 0.15 um (w_diode) |
| C1, nfet_01v8 gate | W = 10 um, L = 2 um |
| P1 and P3, pfet_01v8_hvt | W = 7.5 um each, L = 0.15 um (wait multiple 15) |
| N3, nfet_01v8 | W = 30 um, L = 0.15 um (w_bypass) |
| SLEEP_N, WAIT1_N and WAIT2_N edges | 1 ns ramps, 0 to VDD, no faster |
| WAIT1_N to WAIT2_N | 2 ns |
| WAIT1_N to SLEEP_N | 5 ns, as WAIT_N of sw_trimode |
| SLEEP_N to BYPASS | 40 ns, with a 4 ns BYPASS edge |

The library line is:

```
footer sw_ulp_m15 kind ulp w_switch 50 w_diode 50 wait_multiple 15 w_c1 10 l_c1 2 w_bypass 30 bits 4
```

N1, N3 and C1 have the sizes of sw_trimode_m15, and the diode pair has the width of its N2, so that the comparison of the two switches below differs only in the diode and the wait pfets.

## The bench

The switch bench holds both footers, each with its own twelve x1 leaf cells, its own reference set on the true ground and its own ground pin model (0.5 ohm, 10 nH, 2 pF), so that neither sees the other's bounce. The cells, inputs, loads and clock are those described in the sw_trimode note. For sw_ulp the wait step is split:

| time (ns) | event |
|---|---|
| 0 | operating point in sleep (SLEEP_N 0, WAIT1_N and WAIT2_N 1, BYPASS 0, CLK 0, VBP at VPWR) |
| 2 | WAIT1_N falls (P1 on) |
| 4 | WAIT2_N falls (P3 on) |
| 7 | SLEEP_N, WAIT1_N and WAIT2_N rise together (active on the diode) |
| 47 | BYPASS starts to rise |
| 56 | first rising CLK edge |
| 56 to 88 | eight cycles at 250 MHz |

sw_ulp prints ulp_bounce_wait1_mv, ulp_bounce_wait2_mv, ulp_bounce_sleep_mv and ulp_bounce_bypass_mv, each the largest \|v(chip ground)\| from its edge to the next step, and the post script prints the largest of the four as bounce_mv. sw_trimode prints trimode_bounce_wait_mv, trimode_bounce_sleep_mv and trimode_bounce_bypass_mv. The judged figures (bounce_mv, active_vgnd_v and leak_ratio_pct) are printed once for each switch under the same names, each inside a block headed `switch trimode` or `switch ulp`, and the other figures carry the switch's kind in their names. The whole deck runs with gmin at 1e-15, the deck echoes the gmin in force, and the post script fails a run above 1e-15.

## How each size was chosen

The points ran on stand-ins netlisted from the schematic template with the library plan's fingers (`schematic::netlist sw_ulp` on `footers::devices`), each finger given its share of the junction areas of the drawn stripes, with the extracted leaf cells. `doc/sizing/sw_ulp_sweep.tcl` runs one point on the sw_ulp lines of the bench alone, for example:

```
tclsh doc/sizing/sw_ulp_sweep.tcl build/point sf_125C_1v95 50 50 10 2 30 15 wait_delay 2n
```

with the arguments w_switch, w_diode, C1 W and L, w_bypass and the multiple, then any .param of the bench and its value. It loads the corner's section of the kit's combined library with `.lib`, as the trimode script does, so its reference current at ss reads 27.4 nA where signoff's header gives 28.6 nA.

Every point has 1 ns SLEEP_N and WAIT edges, a 40 ns SLEEP_N to BYPASS delay with a 4 ns BYPASS edge, and wait multiple 15. The delay column is WAIT1_N to WAIT2_N. The leakage ratio is that of the row's corner.

| N1 (um) | diode (um) | C1 W/L (um) | N3 (um) | delay (ns) | corner | WAIT1 (mV) | WAIT2 (mV) | SLEEP_N (mV) | BYPASS (mV) | bounce_mv | active_vgnd_v | diode_vgnd_v | leak_ratio_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 50 | 50 | 10/2 | 30 | 2 | tt | 3.60 | 3.47 | 14.9 | 21.8 | 21.8 | 0.173 | 0.378 | 0.116 |
| 50 | 50 | 10/2 | 30 | 2 | ss | 1.65 | 1.53 | 7.73 | 17.8 | 17.8 | 0.151 | 0.342 | 1.42 |
| 50 | 50 | 10/2 | 30 | 2 | sf | 4.10 | 4.38 | 19.1 | 9.95 | 19.1 | 0.217 | 0.219 | 1.61 |
| 40 | 50 | 10/2 | 30 | 2 | sf | 3.80 | 4.09 | 16.1 | 9.37 | 16.1 | 0.246 | 0.215 | 1.52 |
| 60 | 50 | 10/2 | 30 | 2 | sf | 4.40 | 4.66 | 22.1 | 13.4 | 22.1 | 0.195 | 0.225 | 1.80 |
| 50 | 25 | 10/2 | 30 | 2 | tt | 3.62 | 3.49 | 11.3 | 24.3 | 24.3 | 0.175 | 0.402 | 0.108 |
| 50 | 25 | 10/2 | 30 | 2 | ss | 1.67 | 1.55 | 7.12 | 19.6 | 19.6 | 0.152 | 0.374 | 1.36 |
| 50 | 25 | 10/2 | 30 | 2 | sf | 4.12 | 4.39 | 16.1 | 12.7 | 16.1 | 0.219 | 0.254 | 1.55 |
| 50 | 100 | 10/2 | 30 | 2 | tt | 3.58 | 3.45 | 16.4 | 19.5 | 19.5 | 0.171 | 0.356 | 0.121 |
| 50 | 100 | 10/2 | 30 | 2 | ss | 1.64 | 1.51 | 9.78 | 16.0 | 16.0 | 0.149 | 0.315 | 1.46 |
| 50 | 100 | 10/2 | 30 | 2 | sf | 4.10 | 4.37 | 19.6 | 8.55 | 19.6 | 0.214 | 0.189 | 1.65 |
| 50 | 50 | 2/0.5 | 30 | 2 | sf | 4.10 | 4.38 | 22.8 | 9.45 | 22.8 | 0.219 | 0.212 | 1.61 |
| 50 | 50 | 20/2 | 30 | 2 | sf | 4.10 | 4.38 | 17.7 | 10.6 | 17.7 | 0.215 | 0.227 | 1.61 |
| 50 | 50 | 10/2 | 20 | 2 | sf | 4.11 | 4.39 | 19.4 | 8.76 | 19.4 | 0.229 | 0.219 | 1.61 |
| 50 | 50 | 10/2 | 45 | 2 | sf | 4.09 | 4.37 | 18.9 | 14.5 | 18.9 | 0.208 | 0.220 | 1.61 |
| 50 | 50 | 10/2 | 30 | 0 | sf | (none) | 4.14 | 18.8 | 9.97 | 18.8 | 0.217 | 0.219 | 1.61 |
| 50 | 50 | 10/2 | 30 | 1 | sf | 3.03 | 4.32 | 19.4 | 9.91 | 19.4 | 0.217 | 0.219 | 1.61 |
| 50 | 50 | 10/2 | 30 | 3 | sf | 4.28 | 4.10 | 19.2 | 9.93 | 19.2 | 0.217 | 0.219 | 1.61 |
| 50 | 50 | 10/2 | 30 | 4 | sf | 4.28 | 3.96 | 19.4 | 9.90 | 19.4 | 0.217 | 0.219 | 1.61 |

With no delay both pfets turn on together, so the WAIT1 window is empty and the whole wait step is read in the WAIT2 window.

### N1 and N3

Active VGND_V with BYPASS high runs through N1 and N3 and not through the diode, so these two set it as in sw_trimode, and sw_ulp reads within 5 mV of sw_trimode at equal sizes. At sf N1 at 40 um gave 0.246 V, 50 um 0.217 V and 60 um 0.195 V, and the SLEEP_N step grew from 16.1 to 19.1 and 22.1 mV, because a wider N1 drives more gate charge into the chip ground as SLEEP_N rises. N3 at 20 um gave 0.229 V and at 45 um 0.208 V, but at 45 um the BYPASS step rose from 9.95 to 14.5 mV at sf, and the BYPASS step is already the largest step at tt. We keep N1 at 50 um and N3 at 30 um, which leaves 28 % of margin on active VGND_V at sf, as sw_trimode has.

### The diode width

P2 and N2 set the level that VGND_V reaches on the diode, and with it the split of the discharge between the SLEEP_N and BYPASS steps. A narrower diode holds VGND_V higher (0.402 V at tt with 25 um against 0.378 V with 50 um), which lowers the SLEEP_N step and raises the BYPASS step: the worst corner went from 21.8 mV (50 um, BYPASS at tt) to 24.3 mV (25 um). A diode of 100 um brought the worst down to 19.6 mV (SLEEP_N at sf), 2.2 mV less for twice the area of both devices, P2 at its 0.35 um length included. Every width meets the rows with more than half the bounce limit to spare. We take 50 um, the width of sw_trimode's N2, so that the two switches differ in the kind of diode and not its size.

### C1

The paper's section III.A keeps C1 on the intermediate node: as N1 turns on, C1 charges first and N2 turns on once it reaches N2's threshold. The sizing keeps it too. At sf the SLEEP_N step read 22.8 mV with 2/0.5 um, 19.1 mV with 10/2 um and 17.7 mV with 20/2 um, with no effect on the other rows. We take 10/2 um, the size in sw_trimode.

### The WAIT1_N to WAIT2_N delay

The wait steps are small, 4 to 5 mV at sf against 19 mV for the SLEEP_N step, and the one wait pfet of 7.5 um gives about the same peak as both together (4.28 mV with a 3 ns delay against 4.14 mV with none). The delay moves the SLEEP_N step by under 0.7 mV (18.8 to 19.4 mV), through the phase of the ringing that the wait steps leave on the pin model. We take 2 ns, the least delay at which the first pfet's own peak lies in its own window: it comes after the 1 ns edge and within one period of the pin model's ringing (0.89 ns), and with a 1 ns delay it fell in the WAIT2 window and the WAIT1 figure read 3.03 mV. A longer delay only shortens the time that both pfets pull VGND_V down before SLEEP_N, since the wait lasts 5 ns in all.

The length of the wait matters more than the delay. In a run of the bench that left SLEEP_N at its old time while the wait began 8 ns earlier, so that the wait lasted 13 ns, the SLEEP_N step at sf fell from 26.1 to 20.5 mV for sw_trimode and from 19.1 to 14.7 mV for sw_ulp, because more of the wait step's ringing had died away before SLEEP_N rose. Both switches keep the 5 ns wait of the sw_trimode sizing, which neither sizing swept.

## Wait multiple

The multiple is the one with the least worst-corner bounce_mv, an exact tie going to the smaller multiple, from the paper's list. Every multiple was run at all three corners with the chosen sizes on the stand-in.

| multiple | bounce_mv at tt | at ss | at sf | worst |
|---|---|---|---|---|
| 1 | 21.90 (BYPASS) | 17.68 (BYPASS) | 20.82 (SLEEP_N) | 21.90 |
| 3 | 21.89 | 17.70 | 20.02 | 21.89 |
| 6 | 21.88 | 17.74 | 19.60 | 21.88 |
| 9 | 21.86 | 17.77 | 19.19 | 21.86 |
| 13 | 21.82 | 17.80 | 18.98 | 21.82 |
| 15 | 21.79 | 17.81 | 19.09 | 21.79 |

The worst corner is tt, in the BYPASS step, for every multiple. Multiple 15 has the least, so the library holds sw_ulp_m15, although the spread over the whole list is only 0.11 mV. The multiple matters more at sf, where the SLEEP_N step falls from 20.8 to 19.1 mV.

## Results

Both drawn columns at their library sizes, extracted by `signoff extract` and run in the bench as committed by `signoff sim signoff/domino.toml switch`, at gmin 1e-15. Margins are against the limits.

| corner | figure | sw_trimode_m15 | sw_ulp_m15 |
|---|---|---|---|
| tt | WAIT step (mV) | 4.20 | 3.90 (WAIT1), 3.74 (WAIT2) |
| tt | SLEEP_N step (mV) | 18.9 | 14.3 |
| tt | BYPASS step (mV) | 20.2 | 21.7 |
| tt | bounce_mv, margin | 20.2, 60 % | 21.7, 57 % |
| tt | active_vgnd_v (V), margin | 0.170, 43 % | 0.167, 44 % |
| tt | leak_ratio_pct, margin | 0.116, 99 % | 0.116, 99 % |
| tt | sleep current (pA) | 5.24 | 5.24 |
| tt | diode_vgnd_v (V) | 0.378 | 0.383 |
| tt | wake_time_ns | 42.0 | 42.0 |
| ss | WAIT step (mV) | 2.05 | 1.67 (WAIT1), 1.51 (WAIT2) |
| ss | SLEEP_N step (mV) | 8.33 | 8.62 |
| ss | BYPASS step (mV) | 16.8 | 17.0 |
| ss | bounce_mv, margin | 16.8, 66 % | 17.0, 66 % |
| ss | active_vgnd_v (V), margin | 0.148, 51 % | 0.145, 52 % |
| ss | leak_ratio_pct, margin | 1.45, 86 % | 1.45, 86 % |
| ss | sleep current (pA) | 414 | 414 |
| ss | diode_vgnd_v (V) | 0.341 | 0.348 |
| ss | wake_time_ns | 42.2 | 42.2 |
| sf | WAIT step (mV) | 4.72 | 4.98 (WAIT1), 5.22 (WAIT2) |
| sf | SLEEP_N step (mV) | 26.1 | 19.1 |
| sf | BYPASS step (mV) | 12.1 | 14.4 |
| sf | bounce_mv, margin | 26.1, 48 % | 19.1, 62 % |
| sf | active_vgnd_v (V), margin | 0.213, 29 % | 0.210, 30 % |
| sf | leak_ratio_pct, margin | 1.72, 83 % | 1.70, 83 % |
| sf | sleep current (pA) | 3180 | 3144 |
| sf | diode_vgnd_v (V) | 0.217 | 0.227 |
| sf | wake_time_ns | 41.6 | 41.6 |

The extracted sw_ulp_m15 agrees with its stand-in to within 0.85 mV on the bounce and 8 mV on active VGND_V (stand-in worst 21.8 mV at tt and 19.1 mV at sf, active 0.217 V at sf). Its worst corner is tt, in the BYPASS step, where sw_trimode's is sf, in the SLEEP_N step.

## Comparison with sw_trimode and the paper

The paper reports, for its 90 nm circuits, 70.4 % less standby leakage and 10.38 % less ground bounce for the ULP-diode design than for the diode-based trimode one. These are compared here, never used as pass marks. Our sw_ulp_m15 draws 0.1 % less sleep current than sw_trimode_m15 at tt and ss and 1.1 % less at sf. Its largest step bounce is 7.9 % higher at tt, 0.8 % higher at ss and 27 % lower at sf, and its worst over the corners (21.7 mV) is 17 % under sw_trimode's (26.1 mV).

The bounce difference is in the SLEEP_N step at sf, 19.1 mV against 26.1 mV. At tt and ss the BYPASS step is the largest for both, and sw_ulp's is up to 1.6 mV larger, with VGND_V 5 to 10 mV higher on the ULP diode before BYPASS rises. We have not traced the SLEEP_N difference to a device.

The leakage difference the paper reports does not appear, for the reasons in the next section. The paper also reached its lowest leakage with reverse body bias on the wait pfets (VBP above the supply), and our bench holds VBP at VPWR.

## Where the sleep current goes

`doc/sizing/switch_sleep_split.tcl` takes the operating point in sleep of each extracted switch behind its twelve cells with the cells' VNB, the switch's VGND and the wait pfets' well VBP each on a zero-volt source of its own, at gmin 1e-15. It loads the models with `.lib`, as the point scripts do, so its figures at ss differ from signoff's by a few percent. Currents in pA:

| corner | switch | from VPWR into the cells | from VBP | out of the switch's VGND | cells into the substrate | through the switch from VGND_V | VMID in sleep (mV) |
|---|---|---|---|---|---|---|---|
| tt | sw_trimode_m15 | 4.21 | 1.03 | 4.74 | 0.48 | 3.73 | 3.61 |
| tt | sw_ulp_m15 | 4.20 | 1.03 | 4.74 | 0.48 | 3.72 | 3.64 |
| ss | sw_trimode_m15 | 395 | 18.8 | 214 | 199 | 195 | 7.36 |
| ss | sw_ulp_m15 | 377 | 36.0 | 214 | 199 | 178 | 7.46 |
| sf | sw_trimode_m15 | 3041 | 139 | 1807 | 1373 | 1668 | 3.80 |
| sf | sw_ulp_m15 | 2879 | 264 | 1770 | 1373 | 1506 | 4.86 |

"Through the switch from VGND_V" is the cells' supply current less what they lose into the substrate. At tt 71 % of the gated current passes the switch from VGND_V, 20 % is the wait pfets' well current and 9 % the cells' own leakage into the substrate. At ss and sf the cells' own leakage into the substrate is 43 to 48 % of the gated current, and no footer can gate it. The old finding that only about 1 % of the gated current passes the switch came from the default gmin, which carried about 0.36 nA across the floating junctions at tt.

VMID sits only 3.6 to 7.5 mV above VGND in sleep, so neither diode is reverse biased: each carries N1's off current a few millivolts forward of zero bias, where both behave as a conductance of about 1 nS, and N1's source rises too little to give much stacking. The current through the switch is then N1's off current at a drain-source voltage of VGND_V, whichever diode follows it, and the ULP diode's property of turning itself further off in reverse bias never comes into play. The same stand-ins with N3 left out, which is the paper's circuit, read the same currents to within 0.1 % at tt and put VMID at 3.62 and 3.65 mV. In this footer a difference in leakage could come only from the wait pfets (sw_ulp's two separate pfets draw about twice the well current of sw_trimode's one pfet at ss and sf) and from the level at which VGND_V floats. The paper's 70.4 % therefore does not carry over to these SKY130 switches.

## The ULP diode's reverse current

`tests/switch_bench.test` (reverse-1.1) takes the sleep operating point of the extracted sw_ulp_m15 behind its twelve cells at tt, and sums the drain current of P2's four fingers. A second deck holds P2 and N2 alone at the library line's sizes, with VMID at the level of the first run and VGND at 0 V. The two must agree within 30 %, so a factor of 2 either way fails.

| VMID in sleep | current through the diode in the switch | P2 and N2 alone |
|---|---|---|
| 3.636 mV | 3.665 pA | 3.668 pA |

## gmin

The sleep figures were also taken at gmin 1e-16 and 1e-17 with the same split script (pA, and the leak ratio in %):

| corner | switch | gated current at 1e-15 | at 1e-16 | change | ratio at 1e-15 | at 1e-16 |
|---|---|---|---|---|---|---|
| tt | sw_trimode_m15 | 5.24 | 4.89 | -6.8 % | 0.116 | 0.108 |
| tt | sw_ulp_m15 | 5.24 | 4.88 | -6.8 % | 0.116 | 0.108 |
| ss | sw_trimode_m15 | 413.4 | 413.0 | -0.1 % | 1.506 | 1.505 |
| ss | sw_ulp_m15 | 413.0 | 412.7 | -0.1 % | 1.505 | 1.504 |
| sf | sw_trimode_m15 | 3180 | 3180 | 0.0 % | 1.720 | 1.719 |
| sf | sw_ulp_m15 | 3144 | 3143 | 0.0 % | 1.700 | 1.700 |

At ss and sf gmin 1e-15 is converged. At tt it still carries about 0.35 pA, all of it in the cells' substrate current (0.48 pA at 1e-15, 0.14 pA at 1e-16 and 0.10 pA at 1e-17), while the current through the switch moves by 0.2 %. The ratio at 1e-17 is 0.1076 %, within 1 % of 1e-16. The tt ratio at 1e-15 thus reads about 7 % high, far inside the 10 % limit.

## Cost of the bench

Two switches with their own cells and reference sets double the devices of the bench. On an otherwise idle machine the three corners of `signoff sim signoff/domino.toml switch` took 13.1 core-minutes, where the one-switch bench took 5.2. ngspice spends about 35 s a corner reading the netlist and expanding its subcircuits and parameters, against 16 s before, and the transient takes 2.2 times as long. The wake now starts 2 ns after the operating point instead of 10 ns, which cut 8 ns of 96 from the transient and left every figure the same to six digits. A largest step of 25 ps in place of 10 ps moved the BYPASS steps at tt by up to 3.7 %. One of 20 ps halved the run at sf, against a 10 ps run beside it, but it moved the figures by up to 8 % and stopped with "Timestep too small" at the last time point at tt and ss, so the bench keeps 10 ps. ngspice's device bypass (`.option bypass=1`) saved nothing at sf and moved the BYPASS step there from 12.1 to 17.0 mV.
