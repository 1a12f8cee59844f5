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

The chip ground reaches the board ground through 0.5 ohm and 10 nH, with 2 pF from the chip ground to the board. VPWR is an ideal source. A second set of twelve cells with VGND on the chip ground, its own VPWR source and CLK held low gives the reference for the leakage ratio. The same deck holds sw_ulp with its own two sets of cells and its own pin model and chip ground, so that neither switch sees the other's bounce (see the sw_ulp note). The deck runs with gmin at 1e-15.

| time (ns) | event |
|---|---|
| 0 | operating point in sleep (SLEEP_N 0, WAIT_N 1, BYPASS 0, CLK 0, VBP at VPWR) |
| 2 | WAIT_N falls (wait) |
| 7 | SLEEP_N and WAIT_N rise together (active on the diode) |
| 47 | BYPASS starts to rise |
| 56 | first rising CLK edge, the second 4 ns cycle boundary after BYPASS is high |
| 56 to 88 | eight cycles at 250 MHz |

The sweep points below and the first results ran with every time 8 ns later, which gives the same figures to six digits.

| figure | definition |
|---|---|
| trimode_bounce_wait_mv, trimode_bounce_sleep_mv, trimode_bounce_bypass_mv | largest \|v(chip ground)\| from the step's edge to the next step (the BYPASS window ends at the first CLK edge) |
| bounce_mv | largest of the three, picked by the post script |
| active_vgnd_v | highest VGND_V above the chip ground while clocked |
| trimode_active_vgnd_board_v | highest VGND_V above the board ground while clocked, printed for reference |
| trimode_diode_vgnd_v | VGND_V above the chip ground at the last sample before BYPASS rises |
| trimode_wake_time_ns | from SLEEP_N rising to the last time VGND_V falls through the active level plus a tenth of its step, where the active level is VGND_V just before the first CLK edge (BYPASS high, CLK still low) and the step runs from the level at SLEEP_N rising to it |
| leak_ratio_pct | operating-point current from VPWR of the gated set over that of the reference set |

bounce_mv, active_vgnd_v and leak_ratio_pct are printed for sw_trimode in the block of lines headed `switch trimode`, and again for sw_ulp in its own block. The sweep points below were run before the figures took the kind in their names.

The VGND_V levels are taken against the chip ground because the chip ground rings while the cells are clocked (see below).

## How each size was chosen

The sweep points ran on a stand-in switch netlisted from the schematic template, with the junction areas of four fingers added to each device, and on the extracted leaf cells. `doc/sizing/sw_trimode_sweep.tcl` runs one point. The points were run with an earlier form of it that read the corner headers signoff writes, and that form reproduced the first point it was checked on (multiple 15 at tt, 22.44 mV against 22.45 mV). The committed form loads the corner's section of the kit's combined library with `.lib` instead, so that it needs no signoff run folder. At ss the reference set's sleep current then reads 27.7 nA where signoff's header gives 28.9 nA (multiple 1, extracted), so figures of the committed form can differ from signoff's by a few percent. It now cuts the sw_ulp lines out of the two-switch bench, so that a point runs the sw_trimode part of the bench as signoff runs it, and at tt it gave the figures of signoff's one-switch run to within 0.01 %. Its command line is unchanged. Every point in the table below ran at ngspice's default gmin of 1e-12, so its leakage ratios are those of the simulator and not the circuit (see the leakage ratio below). The bounce and VGND_V figures hardly move with gmin: on the extracted m15 at 1e-15, the SLEEP_N step at sf and every active VGND_V stayed within 0.01 mV and 5 mV, and the WAIT step at tt grew the most, from 3.31 to 4.20 mV, because VGND_V floats higher in sleep. Most points are at sf, where the bounce and active rows are worst. The leakage figure is that of the row's corner, and the row is worst at tt. "edge" is the SLEEP_N and WAIT_N edge. The points with a 20 ns delay and 100 ps edges ran four clock cycles, the others eight.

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

All points have wait multiple 6. Operating points alone at tt (N3 40 um, C1 5/1, default gmin) gave a leakage ratio of 7.52 % with N1 at 10 um, 7.54 % at 20 um and 7.57 % at 45 um, and 7.54 % with multiple 15 at N1 20 um.

### Leakage ratio

The sizing ran at ngspice's default gmin of 1e-12, where the gated set drew 0.36 nA at tt whatever N1 was, and only 3.7 pA of it passed the switch. That 0.36 nA was almost all gmin across the floating junctions, and the ratio of 7.5 to 7.6 % at tt described the simulator. With gmin at 1e-15 the extracted m15 behind its cells draws 5.24 pA at tt against 4.51 nA for the reference set, a ratio of 0.116 %. The ratio is now worst at sf (1.72 %), and every corner has more than 80 % of margin.

`doc/sizing/switch_sleep_split.tcl` puts the cells' VNB, the switch's VGND and the wait pfet's well VBP each on a source of its own in the sleep operating point. At tt, 3.73 pA of the 5.24 pA flows from VGND_V through the switch (71 %), 1.03 pA is P1's well current (20 %) and 0.48 pA is the cells' own leakage into the substrate (9 %). The current through the switch is thus the same 3.7 pA that the old runs found, and most of the gated current now passes the switch. At ss and sf the cells' own substrate leakage is 48 % and 43 % of the gated current (199 of 414 pA and 1373 of 3180 pA), which no switch can gate. In sleep VMID sits only 3.6 mV above VGND at tt, so N2 is barely biased and N1 sets the current through the switch (see the sw_ulp note, which compares the two footers).

The same script at gmin 1e-16 moved the gated current by 0.1 % at ss and less at sf. At tt it moved by 6.8 % (5.24 to 4.89 pA, ratio 0.116 to 0.108 %), all of it in the cells' substrate current (0.48 to 0.14 pA), while the current through the switch moved by 0.2 %. At 1e-17 the ratio read 0.1076 %, within 1 % of 1e-16, so the tt figure at 1e-15 still reads about 7 % high.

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

The drawn sw_trimode_m15, at the chosen sizes, extracted by `signoff extract` and run in the two-switch bench as committed by `signoff sim signoff/domino.toml switch`, with gmin at 1e-15. Margins are against the limits.

| corner | WAIT step (mV) | SLEEP_N step (mV) | BYPASS step (mV) | bounce_mv, margin | active_vgnd_v (V), margin | leak_ratio_pct, margin | sleep current (pA) | diode_vgnd_v (V) | wake_time_ns | active_vgnd_board_v (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.20 | 18.9 | 20.2 | 20.2, 60 % | 0.170, 43 % | 0.116, 99 % | 5.24 | 0.378 | 42.0 | 0.382 |
| ss | 2.05 | 8.33 | 16.8 | 16.8, 66 % | 0.148, 51 % | 1.45, 86 % | 414 | 0.341 | 42.2 | 0.257 |
| sf | 4.72 | 26.1 | 12.1 | 26.1, 48 % | 0.213, 29 % | 1.72, 83 % | 3180 | 0.217 | 41.6 | 0.431 |

At the default gmin the same column had read leak ratios of 7.70, 2.58 and 1.95 %, and bounce and VGND_V figures within 0.9 mV and 5 mV of these. The extracted m15 agrees with the stand-in of the sweeps to within 0.01 V on VGND_V and 2.3 mV on the bounce (stand-in at tt: 22.4 mV, 0.168 V; at sf: 26.4 mV, 0.217 V; both at the default gmin). The extracted sw_trimode_m1, run at the default gmin in a copy of the configuration that listed the study's cell, kept the order of the pick: 32.1 mV at sf against 26.1 mV for 15. The three corners of the two-switch bench take 13.1 core-minutes, where the bench with sw_trimode alone took 5.2 (see the sw_ulp note).

The wake time is the SLEEP_N to BYPASS delay and about 2 ns more, because VGND_V on the diode stays well above a tenth of its step and the wake ends only on the BYPASS ramp.

Before the sizing, the first drawn column (sw_trimode_m6 with N1 and N2 at 20 um, N3 at 10 um and P1 at 6 um) gave active_vgnd_v of 0.306 V at tt, 0.262 V at ss and 0.381 V at sf in the bench with the chosen edges and delay, and its stand-in agreed with it to within 0.01 V.

## Wire resistance

The sign-off extraction of the switch, as of the leaf cells, is Magic's capacitance extraction (signoff's `parasitics = "c"`), so the bench holds no resistance of the column's wiring. We ran the bench once on a resistive extraction of sw_trimode_m15 (the same configuration with `parasitics = "rc"` on the switch alone). It read active_vgnd_v of 0.259 V at tt, 0.210 V at ss and 0.313 V at sf, over the limit at sf, with the bounce lower at every corner (12.5, 9.4 and 10.8 mV) and the leakage unchanged.

That netlist is not a fair model of the column. Magic's resistance extraction ties the nfets' bodies to VGND through resistors of 0.3 to 1000 Mohm, and it lumps each device's drain and source at one point, so that the current of a 12.5 um finger reaches its li stripe at that point and runs along it (N1's first drain finger reaches the VGND_V port through 96 and 106 ohm). The drawn stripes take their current through contacts spread over the whole finger and a met1 strap in every bit row. With every device's body moved onto the VGND port in a copy of that netlist, it read 0.245 V at tt and 0.300 V at sf. The lumping makes these figures overstate what the wiring adds. A hand estimate of the drawn path (met1 straps, mcon and licon arrays, the VMID tracks and the VGND straps in parallel over the bit rows) gives about 2 ohm. The devices themselves take 88 ohm at sf (2 mA forced into VGND_V of the capacitance extraction with SLEEP_N and BYPASS high reads 0.175 V), so the wiring would add about 2 % to the 0.212 V peak, against 88 mV of margin.

## The chip ground while clocked

While the cells are clocked the chip ground rings at about 1 GHz, and in an early run at tt (N1 at 20 um) it reached 0.37 V of amplitude by the eighth cycle. The fourth harmonic of the 250 MHz clock falls on the resonance of the 10 nH with the 2 pF and the cells' capacitance, and nothing on chip damps it. VGND_V against the board ground therefore reaches 0.41 V at tt and 0.46 V at sf with the chosen sizes, of which the drop across the switch is 0.17 V and 0.22 V. The bench judges VGND_V against the chip ground, the cells' VNB, which is the quantity that the contention row's 0.3 V stands for, and prints the board figure beside it.

## Checks of the bench

`tests/switch_bench.test` runs two decks on the extracted netlists at tt, with the library's switch. In the first, with 100 ps edges, the first SLEEP_N peak is compared with the charge that the switch delivers to the chip ground up to the peak, less what the inductor has carried, over 2 pF. On sw_trimode_m15 the peak is 72.6 mV and the charge gives 74.3 mV. The charge that VGND_V has given up by then would account for -0.8 mV, so the first peak is not VGND_V's discharge. In the second, with gmin at 1e-15, the operating-point sleep current (5.24 pA) is compared with the end of a 200 ms transient that starts with VGND_V 0.25 V below its sleep level (5.14 pA). At the true sleep current VGND_V floats up a hundred times slower than it did at the default gmin, and the 2 ms transient of the old test ended 23 % above the operating point.
