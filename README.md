# diode-domino

diode-domino is a SKY130 library of footed domino gates with keepers, and of the diode-based footer switches of the ground-bounce paper. The cells are pitch-matched into bit slices, and the slices are tiled into a power-gated 4-bit ripple adder macro. It is meant for designers who tape out power-gated datapaths on multi-project shuttles and measure their wake-up ground bounce and standby leakage.

Every cell comes from one Tcl generator. A line of `library.tcl` (function, drive, keeper ratio, or for a footer switch its widths, wait multiple and bits) becomes an xschem schematic, a Magic layout and a LEF abstract. The characteriser in `char/` turns the extracted layout into Liberty at the typical and slow corners, and the generator then writes a Verilog model and a one-page datasheet.

## Status

The cells built so far are dom_and2 (Y = CLK & A & B), dom_ao21 (Y = CLK & ((A1 & A2) | B1)), dom_maj3 (Y = CLK & ((A & B) | (B & C) | (A & C))) and the dual-rail sum cell dom_xor3_dr (Y and Y_N, the odd and even parity of A, B and C over both rails of each), each at x1, x2 and x4, and an abutment array of the three dom_and2 drives in two rows that share a rail. They pass DRC, LVS, extraction and the LEF check of sign-off, and the twelve cells pass the logic, Liberty and arcs checks at tt_025C_1v80 and ss_100C_1v60. The third corner of the specification, sf_125C_1v95, exists for the noise rows of the benches (glitch, sharing and hold droop), so it has no Liberty and sign-off notes it as a corner with no lib. The array passes the logic check on its flat Verilog model. Everything that the specification asks for and that is not built yet is listed, with its reason, in `signoff/pending`.

| cell | size (um) | area (um2) | kit cell of equal drive (um2) |
|---|---|---|---|
| dom_and2_x1 | 3.22 x 4.08 | 13.14 | sky130_fd_sc_hd__and2_1, 6.26 |
| dom_and2_x2 | 3.68 x 4.08 | 15.01 | sky130_fd_sc_hd__and2_2, 7.51 |
| dom_and2_x4 | 5.98 x 4.08 | 24.40 | sky130_fd_sc_hd__and2_4, 8.76 |
| dom_ao21_x1 | 3.68 x 4.08 | 15.01 | sky130_fd_sc_hd__a21o_1, 7.51 |
| dom_ao21_x2 | 4.14 x 4.08 | 16.89 | sky130_fd_sc_hd__a21o_2, 8.76 |
| dom_ao21_x4 | 6.90 x 4.08 | 28.15 | sky130_fd_sc_hd__a21o_4, 15.01 |
| dom_maj3_x1 | 5.52 x 4.08 | 22.52 | sky130_fd_sc_hd__maj3_1, 10.01 |
| dom_maj3_x2 | 5.98 x 4.08 | 24.40 | sky130_fd_sc_hd__maj3_2, 11.26 |
| dom_maj3_x4 | 9.20 x 4.08 | 37.54 | sky130_fd_sc_hd__maj3_4, 13.76 |
| dom_xor3_dr_x1 | 10.58 x 4.08 | 43.17 | sky130_fd_sc_hd__xor3_1, 23.77 |
| dom_xor3_dr_x2 | 11.50 x 4.08 | 46.92 | sky130_fd_sc_hd__xor3_2, 25.02 |
| dom_xor3_dr_x4 | 13.34 x 4.08 | 54.43 | sky130_fd_sc_hd__xor3_4, 27.53 |

Sizes are the LEF abstracts in `lef/`. The 12-track bit pitch and the cell's own well and substrate taps make a domino cell about twice the area of the kit's static gate. Every x4 cell but dom_xor3_dr_x4 carries two fingers of every evaluate device, because one finger cannot pull its four-finger output stage's gate load down against the keeper within the contention limit at ss. In each of the 256 diffusion orders tried, a doubled xor3 tree crosses more node nets at one place than the cell has node tracks, so dom_xor3_dr_x4 keeps one. dom_maj3 precharges its internal node `n2`, and dom_xor3_dr its nodes `odd` and `even`, through secondary precharge pfets on CLK, so that charge sharing stays inside its limit. One layout procedure draws every cell from its evaluate network, as `doc/layout.md` describes, and the keeper ratios come from the sizing notes in `doc/sizing/`.

One bit of the planned adder takes two dom_maj3_x1 (the carry on both rails) and one dom_xor3_dr_x1, 88.21 um2, where sky130_fd_sc_hd__fa_1 takes 20.02 um2.

The footer switch sw_trimode_m15 is the diode-based trimode footer of the ground-bounce paper (section II) with a bypass N3 across its diode, at wait multiple 15. It is a column four bit rows tall (16.56 x 16.32 um, 270.3 um2) that abuts the rows of a 4-bit macro on their left with no routing: VGND_V on met1 at the rows' VGND rails and the true ground VGND on met2 at their VNB straps. It holds N1 and N2 at 50 um, N3 at 30 um, C1 at 10/2 um and P1 at 15 um.

The footer switch sw_ulp_m15 is the paper's ULP-diode footer with two parallel wait pfets (section III.A), with the same bypass, at wait multiple 15. Its diode is a pfet_01v8_lvt (0.35 um long, in its own n-well on VMID) and an nfet_01v8_lvt in series, each gate on the other terminal. It holds N1 at 50 um, the diode pair at 50 um, N3 at 30 um, C1 at 10/2 um and the wait pfets P1 and P3 at 7.5 um each, on WAIT1_N and WAIT2_N. It is drawn by the same footer procedure with the same edges, so it abuts the same four rows, and it is 22.08 x 16.32 um (360.3 um2), wider than sw_trimode_m15 by the second wait pfet and by the diode's pfet in its own well, which keeps 1.27 um from the wait pfets' well.

Both columns pass DRC, LVS, extraction and the LEF check. One switch bench (`benches/switch.sp`) judges them alike, each with the adder's twelve x1 leaf cells behind it, its own reference set and its own ground pin model, at gmin 1e-15. SLEEP_N and the WAIT pins must rise over no less than 1 ns, WAIT2_N follows WAIT1_N by 2 ns, and BYPASS rises 40 ns after SLEEP_N. Figures of the run on the extracted columns (doc/sizing/sw_ulp.md, Results):

| row (limit) | corner | sw_trimode_m15 | sw_ulp_m15 |
|---|---|---|---|
| switch_bounce (50 mV) | tt / ss / sf | 20.2 / 16.8 / 26.1 | 21.7 / 17.0 / 19.1 |
| switch_active_vgnd (0.3 V) | tt / ss / sf | 0.170 / 0.148 / 0.213 | 0.167 / 0.145 / 0.210 |
| switch_leak_ratio (10 %) | tt / ss / sf | 0.116 / 1.45 / 1.72 | 0.116 / 1.45 / 1.70 |

The reference set's VGND and VNB share the chip ground of the switch, and its capacitance to VPWR lowers the bounce figures. A macro behind the switch has no such cells on its ground pin.

In sleep both switches pass the same current, N1's off current, because the node below N1 sits only a few millivolts above VGND and neither diode is reverse biased. The paper's 70.4 % lower leakage for the ULP diode therefore does not appear in SKY130, as the sizing note explains. The columns are described in `doc/footer.md`, their sizing in `doc/sizing/sw_trimode.md` and `doc/sizing/sw_ulp.md`, and their figures in their datasheets. The generator also draws the other wait multiples (1, 3, 6, 9 and 13) of both kinds into `build/study/` for the study.

## Timing a design with the cells

A domino input may rise while CLK is high but must not fall then, so every data input of every cell carries a hold_falling and a setup_rising check of its falling edge against CLK. OpenSTA takes the hold_falling check against the CLK fall before the launching edge, which passes an input launched by the rising CLK edge that falls early in evaluate. A design that uses the cells must therefore carry this line in its SDC, with clk replaced by the clock on the cells' CLK pins:

```
set_multicycle_path -hold -end -1 -rise_from [get_clocks clk] \
    -to [get_pins -of_objects [get_cells -hierarchical -filter "ref_name =~ dom_*"] -filter "direction == input && name != CLK"]
```

The `-rise_from` must stay, because without it the check of inputs launched by the falling edge moves as well and every legal input is flagged. CLK to each output is written as a rising-edge evaluate arc and a falling-edge precharge arc, so OpenSTA times a chain of domino cells as data paths, stage by stage. The characterisation note gives the runs behind this.

## Views

| view | folder | written by |
|---|---|---|
| LEF abstract | `lef/` | Magic, through `gen/generate.tcl` and `tile/tile.tcl` |
| Liberty at tt_025C_1v80 and ss_100C_1v60 | `lib/` | `char/char.tcl` on `build/extracted/CELL.spice` |
| Verilog model with specify | `verilog/` | `gen/verilog.tcl` from the typical Liberty; the array's model from `tile/tile.tcl`; the footers' models, ports only, from `library.tcl` |
| datasheet and layout picture | `doc/datasheets/` | `gen/datasheet.tcl` and `gen/render.py` (KLayout); a footer's page takes its figures from the last `signoff sim signoff/domino.toml switch` run |

The committed views are copies of the ones in `build/`, and sign-off's rebuilt check holds LEF, Liberty and Verilog equal to a fresh build. The footers have no Liberty, because they have no logic. Liberty tables hold 5 slews by 5 loads, except dom_xor3_dr's, which hold 4 by 4 to keep characterisation within its budget. How the cells are characterised, and what that costs, is in `doc/characterisation.md`. `make test` prints the wall, user and system time of every stage.

## Build and test

```
make                      # every cell and view into build/
make cell CELL=dom_ao21_x2
make cell CELL=sw_trimode_m15
make cell CELL=sw_ulp_m15
make views                # copy the rebuilt views into lef/, lib/ and verilog/, and write the datasheets
make test                 # make, the own tests, signoff run, then signoff/pending
```

`make test` is the test command, and `.ci/run` calls it. The own tests are tcltest files under `tests/`, run by `tclsh tests/all.tcl`.

## Sign-off

The project needs the `signoff` command, which is on the development machines but is not part of this repository. `make test` runs `signoff run signoff/domino.toml` on what it has just built. Only the verdict SIGNOFF PASS, the last line of that run, means signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and no release is cut while that list holds a row.

The specification is locked in `signoff/domino.limits.toml` and is never edited here.

## Tools

| tool | version found | used for |
|---|---|---|
| Magic | 8.3.629 | layout, GDS and LEF |
| xschem | 3.4.7 (3.4 was named) | schematic templates and netlists |
| Netgen | 1.5.321 | LVS, through signoff |
| ngspice | 45 | characterisation and simulation |
| Icarus Verilog | 13.0 | compiling the Verilog models in the own tests |
| KLayout | 0.30.8 | DRC, through signoff, and the datasheet pictures |
| OpenSTA | 3.1.0 | Liberty reading, through signoff |
| Tcl | 8.6.16 with tcllib | generator, tiler and tests |

The process is sky130A under `$PDK_ROOT`. The machine provides the EDA tools and the kit. `.ci/run` installs the Debian packages that the build uses (make, tcl and tcllib) and fails if a tool is missing.
