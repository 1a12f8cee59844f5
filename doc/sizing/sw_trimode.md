# sw_trimode sizing

sw_trimode is the diode-based trimode footer of the ground-bounce paper, section II, with our bypass N3 across the diode. N1 (nfet_01v8, L = 0.5 um, gate SLEEP_N) joins VGND_V to VMID, N2 (nfet_01v8_lvt, diode-connected) and N3 (nfet_01v8, gate BYPASS) join VMID to VGND, C1 is a gate capacitor from VMID to VGND, and P1 (pfet_01v8_hvt, gate WAIT_N, well VBP) joins VGND_V to VGND directly. The sizes below were chosen with the switch bench at tt_025C_1v80, ss_100C_1v60 and sf_125C_1v95, so that switch.bounce_mv, switch.active_vgnd_v and switch.leak_ratio_pct hold at every corner with margin.

## Chosen sizes

| item | size |
|---|---|
| N1, nfet_01v8 | W = 50 um, L = 0.5 um (switch width) |
| N2, nfet_01v8_lvt | W = 50 um, L = 0.15 um (switch width) |
| C1, nfet_01v8 gate | W = 10 um, L = 2 um |
| P1, pfet_01v8_hvt | W = 15 um, L = 0.15 um (wait multiple 15, so the cell is sw_trimode_m15) |
| N3, nfet_01v8 | W = 30 um, L = 0.15 um (bypass width) |
| SLEEP_N and WAIT_N edges | 1 ns ramps, 0 to VDD, no faster |
| SLEEP_N to BYPASS | 40 ns |
| BYPASS edge | 4 ns ramp, 0 to VDD |

Every device is under 60 um, so each fits the 16.32 um column in a few fingers. The edges are requirements on the drivers of the macro's SLEEP_N, WAIT_N and BYPASS pins, and the datasheet must state them (see the SLEEP_N step below).

## The bench

The switch carries the twelve x1 leaf cells of the adder, four times two dom_maj3_x1 and one dom_xor3_dr_x1, between VPWR and VGND_V, with their VNB on the chip ground. Every dom_maj3 has A, B and C high and every dom_xor3_dr has A, B_N and C_N high, so each Y evaluates on every cycle. Each output is loaded with 5 fF to the chip ground. A carry output drives the next bit's dom_maj3 C pin (0.97 fF in the typical Liberty) and a dom_xor3_dr C or C_N pin (3.0 to 3.1 fF), and a sum output drives a restore_x1 input, so 5 fF stands for about 4 fF of pins and 1 fF of wire. The load's other plate is on the chip ground, where the receiving devices' bodies and the wires' substrate lie.

The chip ground reaches the board ground through 0.5 ohm and 10 nH, with 2 pF from the chip ground to the board. VPWR is an ideal source. A second set of twelve cells with VGND on the chip ground, its own VPWR source and CLK held low gives the reference for the leakage ratio.

| time (ns) | event |
|---|---|
| 0 | operating point in sleep (SLEEP_N 0, WAIT_N 1, BYPASS 0, CLK 0, VBP at VPWR) |
| 10 | WAIT_N falls (wait) |
| 15 | SLEEP_N and WAIT_N rise together (active on the diode) |
| 55 | BYPASS starts to rise |
| 64 | first rising CLK edge, the second 4 ns cycle boundary after BYPASS is high |
| 64 to 96 | eight cycles at 250 MHz |

| figure | definition |
|---|---|
| bounce_wait_mv, bounce_sleep_mv, bounce_bypass_mv | largest \|v(chip ground)\| from the step's edge to the next step (the BYPASS window ends at the first CLK edge) |
| bounce_mv | largest of the three, picked by the post script |
| active_vgnd_v | highest VGND_V above the chip ground while clocked |
| active_vgnd_board_v | highest VGND_V above the board ground while clocked, printed for reference |
| diode_vgnd_v | VGND_V above the chip ground at the last sample before BYPASS rises |
| wake_time_ns | from SLEEP_N rising to the last time VGND_V falls through the active level plus a tenth of its step, where the active level is VGND_V just before the first CLK edge (BYPASS high, CLK still low) and the step runs from the level at SLEEP_N rising to it |
| leak_ratio_pct | operating-point current from VPWR of the gated set over that of the reference set |

The VGND_V levels are taken against the chip ground because the chip ground rings while the cells are clocked (see below).

## How each size was chosen

The sweep points ran on a stand-in switch netlisted from the schematic template, with the junction areas of four fingers added to each device, and on the extracted leaf cells. `doc/sizing/sw_trimode_sweep.tcl` runs one point. The points were run with an earlier form of it that read the corner headers signoff writes, and that form reproduced the first point it was checked on (multiple 15 at tt, 22.44 mV against 22.45 mV). The committed form loads the corner's section of the kit's combined library with `.lib` instead, so that it needs no signoff run folder. At ss the reference set's sleep current then reads 27.7 nA where signoff's header gives 28.9 nA (multiple 1, extracted), so figures of the committed form can differ from signoff's by a few percent. Most points are at sf, where the bounce and active rows are worst. The leakage figure is that of the row's corner, and the row is worst at tt. "edge" is the SLEEP_N and WAIT_N edge. The points with a 20 ns delay and 100 ps edges ran four clock cycles, the others eight.

| N1 (um) | N3 (um) | C1 W/L (um) | edge (ns) | delay (ns) | BYPASS edge (ns) | corner | bounce_mv | active_vgnd_v | leak_ratio_pct |
|---|---|---|---|---|---|---|---|---|---|
| 20 | 20 | 5/1 | 0.1 | 60 | 2 | tt | 27.0 | 0.291 | 7.54 |
| 20 | 20 | 5/1 | 0.1 | 60 | 2 | ss | 22.6 | 0.257 | 2.16 |
| 20 | 20 | 5/1 | 0.1 | 60 | 2 | sf | 38.8 | 0.370 | 1.30 |
| 20 | 40 | 5/1 | 0.1 | 20 | 2 | sf | 37.7 | 0.354 | 1.30 |
| 20 | 60 | 5/1 | 0.1 | 20 | 2 | sf | 36.7 | 0.350 | 1.30 |
| 26 | 40 | 5/1 | 0.1 | 20 | 2 | sf | 48.2 | 0.310 | 1.39 |
| 30 | 30 | 5/1 | 0.1 | 60 | 2 | sf | 55.6 | 0.294 | 1.46 |
| 30 | 60 | 5/1 | 0.1 | 20 | 2 | sf | 53.9 | 0.283 | 1.46 |
| 40 | 30 | 5/1 | 0.1 | 60 | 2 | sf | 72.5 | 0.251 | 1.62 |
| 40 | 30 | 2/0.5 | 0.1 | 60 | 2 | sf | 72.3 | 0.251 | 1.62 |
| 40 | 30 | 10/2 | 0.1 | 60 | 2 | sf | 73.8 | 0.250 | 1.62 |
| 40 | 60 | 5/1 | 0.1 | 60 | 2 | sf | 70.6 | 0.236 | 1.62 |
| 50 | 30 | 5/1 | 0.1 | 60 | 2 | sf | 88.8 | 0.220 | 1.78 |
| 40 | 30 | 5/1 | 0.5 | 60 | 2 | sf | 45.1 | 0.251 | 1.62 |
| 40 | 30 | 5/1 | 1 | 60 | 2 | sf | 27.5 | 0.251 | 1.62 |
| 40 | 30 | 5/1 | 2 | 60 | 2 | sf | 16.9 | 0.251 | 1.62 |
| 30 | 30 | 5/1 | 1 | 60 | 2 | sf | 21.1 | 0.295 | 1.46 |
| 40 | 30 | 5/1 | 1 | 20 | 2 | sf | 27.5 | 0.250 | 1.62 |
| 40 | 30 | 5/1 | 1 | 40 | 1 | sf | 27.5 | 0.251 | 1.62 |
| 40 | 30 | 5/1 | 1 | 40 | 2 | sf | 27.5 | 0.252 | 1.62 |
| 40 | 30 | 5/1 | 1 | 40 | 4 | sf | 27.5 | 0.251 | 1.62 |
| 40 | 20 | 5/1 | 1 | 40 | 2 | sf | 27.8 | 0.264 | 1.62 |
| 40 | 30 | 2/0.5 | 1 | 40 | 2 | sf | 29.1 | 0.252 | 1.62 |
| 40 | 30 | 10/2 | 1 | 40 | 2 | sf | 21.7 | 0.250 | 1.62 |
| 40 | 30 | 10/2 | 1 | 40 | 4 | sf | 21.7 | 0.249 | 1.62 |
| 45 | 30 | 10/2 | 1 | 40 | 4 | sf | 24.7 | 0.233 | 1.70 |
| 50 | 30 | 10/2 | 1 | 40 | 4 | sf | 27.6 | 0.218 | 1.78 |

All points have wait multiple 6. Operating points alone at tt (N3 40 um, C1 5/1) gave a leakage ratio of 7.52 % with N1 at 10 um, 7.54 % at 20 um and 7.57 % at 45 um, and 7.54 % with multiple 15 at N1 20 um.

### Leakage ratio

The ratio hardly depends on the switch. At tt the gated set draws 0.36 nA whatever N1 is, and in the operating point of the first drawn column (sw_trimode_m6, N1 at 20 um) only 3.7 pA of its 0.365 nA passes the switch. The rest flows from VPWR to the cells' VNB inside the cells, with VGND_V floated to 1.35 V. The reference set draws 4.8 nA at tt and 185 nA at sf, so tt is the worst corner, at 7.5 to 7.6 % against the 10 % limit. No switch size buys more margin there, and a larger margin must come from the cells.

### N1, the switch width

N1 sets both other rows, in opposite directions. Its resistance, at L = 0.5 um, is most of the switch's while clocked. At sf with N1 at 20 um, VGND_V peaked at 0.354 V with N3 at 40 um and at 0.350 V with N3 at 60 um, whereas N1 at 30 um gave 0.294 V and at 50 um 0.220 V. In the runs we looked into, the peak was on the first evaluate edge after BYPASS rose.

The SLEEP_N step's bounce grows with N1 too, and it is not the discharge of VGND_V. With 100 ps edges the first peak comes 0.1 ns after SLEEP_N starts to rise, while VGND_V has given up almost nothing. It is the gate charge that the SLEEP_N edge drives through N1's channel into VMID, and from there through N2 and C1 into the chip ground, faster than the pin's 0.89 ns LC period lets the inductor take it. That charge grows with N1's area, and at sf the bounce went from 38.8 mV at 20 um to 88.8 mV at 50 um. With 100 ps edges the active row needs N1 of at least about 30 um at sf and the bounce row allows at most about 26 um, so no width meets both.

Slower SLEEP_N and WAIT_N edges spread that charge over more than the LC period, and the inductor then carries most of it. At N1 = 40 um the SLEEP_N step fell from 72.5 mV (100 ps) to 45.1 mV (0.5 ns), 27.5 mV (1 ns) and 11.4 mV (2 ns, where the BYPASS step of 16.9 mV became the largest). We take 1 ns, which a modest driver on the macro's pins gives, and size N1 to the active row with that edge. N1 = 50 um leaves 27 % of margin on active VGND_V at sf (0.218 V) and 45 % on the bounce (27.6 mV). N2 has the same width.

### C1

With 100 ps edges C1 made no difference (72.3 to 73.8 mV from 1 to 20 um2 of gate). With 1 ns edges a larger capacitor lowered the SLEEP_N step, 29.1 mV at 2/0.5, 27.5 mV at 5/1 and 21.7 mV at 10/2, with no effect on the other rows. We take 10/2, which the first drawn column also held.

### N3, the bypass width

N3 sits in series with N1 while clocked, and N1 dominates. At N1 = 40 um, N3 at 20 um gave 0.264 V and at 30 um 0.250 V at sf. Going to 60 um gave 0.236 V but raised the BYPASS step, because a wider N3 discharges the diode's VGND_V faster. 30 um is kept.

### BYPASS edge and delay

The BYPASS step discharges VGND_V from the diode level (0.21 V at sf, 0.37 V at tt) to the active level. At sf with N1 at 40 um and C1 at 5/1, its window read 20.5 mV with a 1 ns BYPASS edge, 21.5 mV with 2 ns and 13.4 mV with 4 ns (1 ns SLEEP_N edges, 40 ns delay). With 100 ps SLEEP_N edges and a 60 ns delay it read 43.2 mV with a 0.5 ns BYPASS edge and 8.1 mV with 5 ns. We take 4 ns.

The pin model rings with a decay time of about 26 ns, because 0.5 ohm damps it little, so the BYPASS window also holds what is left of the SLEEP_N step's ringing. With a 2 ns edge its figure was 13.8 mV at a 20 ns delay, 21.5 mV at 40 ns and 15.3 mV at 60 ns, as the residue's phase moved. At 40 ns the residue has fallen to about a fifth of the SLEEP_N peak. VGND_V never settles on the diode, because the diode's current falls away as VGND_V falls (0.252 V at 20 ns, 0.215 V at 40 ns and 0.195 V at 60 ns at sf). We take 40 ns. The wake bench sets the delay that the restored outputs need, which may be longer.

## Wait multiple

The multiple is the one with the least worst-corner bounce_mv, an exact tie going to the smaller multiple. Every multiple was run at all three corners with the chosen sizes and bench settings. The worst corner is sf, in the SLEEP_N step, for every multiple.

| multiple | bounce_mv at tt | at ss | at sf | worst |
|---|---|---|---|---|
| 1 | 22.5 | 17.4 | 32.5 | 32.5 |
| 3 | 22.5 | 17.4 | 29.1 | 29.1 |
| 6 | 22.6 | 17.4 | 27.6 | 27.6 |
| 9 | 22.6 | 17.5 | 27.3 | 27.3 |
| 13 | 22.5 | 17.5 | 26.7 | 26.7 |
| 15 | 22.5 | 17.6 | 26.5 | 26.5 |

Multiple 15 has the least, so the library holds sw_trimode_m15. The spread from 9 to 15 is under 1 mV.

## Results

The drawn sw_trimode_m15 and sw_trimode_m1, at the chosen sizes, extracted by `signoff extract` and run in the bench as committed by `signoff sim signoff/domino.toml switch` (for multiple 1, a copy of the configuration that lists the study's sw_trimode_m1 and a copy of the deck naming it). Margins are against the limits.

| multiple | corner | WAIT step (mV) | SLEEP_N step (mV) | BYPASS step (mV) | bounce_mv, margin | active_vgnd_v (V), margin | leak_ratio_pct, margin | diode_vgnd_v (V) | wake_time_ns | active_vgnd_board_v (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 15 | tt | 3.31 | 18.6 | 20.2 | 20.2, 60 % | 0.165, 45 % | 7.70, 23 % | 0.377 | 42.0 | 0.382 |
| 15 | ss | 2.01 | 8.35 | 16.8 | 16.8, 66 % | 0.147, 51 % | 2.58, 74 % | 0.341 | 42.2 | 0.257 |
| 15 | sf | 4.71 | 26.1 | 12.1 | 26.1, 48 % | 0.212, 29 % | 1.95, 81 % | 0.217 | 41.6 | 0.431 |
| 1 | tt | 0.82 | 16.5 | 20.5 | 20.5, 59 % | 0.166, 45 % | 7.67, 23 % | 0.377 | 42.0 | 0.394 |
| 1 | ss | 0.32 | 7.79 | 17.0 | 17.0, 66 % | 0.148, 51 % | 2.52, 75 % | 0.341 | 42.2 | 0.265 |
| 1 | sf | 1.76 | 32.1 | 10.0 | 32.1, 36 % | 0.213, 29 % | 1.88, 81 % | 0.216 | 41.5 | 0.449 |

The extracted m15 agrees with the stand-in of the sweeps to within 0.01 V on VGND_V and 2.3 mV on the bounce (stand-in at tt: 22.4 mV, 0.168 V, 7.59 %; at sf: 26.4 mV, 0.217 V, 1.78 %). The extracted multiples keep the order of the pick, 26.1 mV at sf for 15 against 32.1 mV for 1. One bench run took 78 s of wall time for the three corners side by side (3.6 core-minutes) on m15.

The wake time is the SLEEP_N to BYPASS delay and about 2 ns more, because VGND_V on the diode stays well above a tenth of its step and the wake ends only on the BYPASS ramp.

Before the sizing, the first drawn column (sw_trimode_m6 with N1 and N2 at 20 um, N3 at 10 um and P1 at 6 um) gave active_vgnd_v of 0.306 V at tt, 0.262 V at ss and 0.381 V at sf in the bench with the chosen edges and delay, and its stand-in agreed with it to within 0.01 V.

## Wire resistance

The sign-off extraction of the switch, as of the leaf cells, is Magic's capacitance extraction (signoff's `parasitics = "c"`), so the bench holds no resistance of the column's wiring. We ran the bench once on a resistive extraction of sw_trimode_m15 (the same configuration with `parasitics = "rc"` on the switch alone). It read active_vgnd_v of 0.259 V at tt, 0.210 V at ss and 0.313 V at sf, over the limit at sf, with the bounce lower at every corner (12.5, 9.4 and 10.8 mV) and the leakage unchanged.

That netlist is not a fair model of the column. Magic's resistance extraction ties the nfets' bodies to VGND through resistors of 0.3 to 1000 Mohm, and it lumps each device's drain and source at one point, so that the current of a 12.5 um finger reaches its li stripe at that point and runs along it (N1's first drain finger reaches the VGND_V port through 96 and 106 ohm). The drawn stripes take their current through contacts spread over the whole finger and a met1 strap in every bit row. With every device's body moved onto the VGND port in a copy of that netlist, it read 0.245 V at tt and 0.300 V at sf. The lumping makes these figures overstate what the wiring adds. A hand estimate of the drawn path (met1 straps, mcon and licon arrays, the VMID tracks and the VGND straps in parallel over the bit rows) gives about 2 ohm. The devices themselves take 88 ohm at sf (2 mA forced into VGND_V of the capacitance extraction with SLEEP_N and BYPASS high reads 0.175 V), so the wiring would add about 2 % to the 0.212 V peak, against 88 mV of margin.

## The chip ground while clocked

While the cells are clocked the chip ground rings at about 1 GHz, and in an early run at tt (N1 at 20 um) it reached 0.37 V of amplitude by the eighth cycle. The fourth harmonic of the 250 MHz clock falls on the resonance of the 10 nH with the 2 pF and the cells' capacitance, and nothing on chip damps it. VGND_V against the board ground therefore reaches 0.41 V at tt and 0.46 V at sf with the chosen sizes, of which the drop across the switch is 0.17 V and 0.22 V. The bench judges VGND_V against the chip ground, the cells' VNB, which is the quantity that the contention row's 0.3 V stands for, and prints the board figure beside it.

## Checks of the bench

`tests/switch_bench.test` runs two decks on the extracted netlists at tt, with the library's switch. In the first, with 100 ps edges, the first SLEEP_N peak is compared with the charge that the switch delivers to the chip ground up to the peak, less what the inductor has carried, over 2 pF. On sw_trimode_m15 the peak is 72.6 mV and the charge gives 74.3 mV. The charge that VGND_V has given up by then would account for -0.8 mV, so the first peak is not VGND_V's discharge. In the second, the operating-point sleep current (0.3717 nA) is compared with the end of a 2 ms transient that starts with VGND_V 0.25 V below its sleep level (0.3726 nA).
