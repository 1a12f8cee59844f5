# LIBRARY
# One line per cell. Domino fields: function, drive, keeper_ratio, and the
# optional widths w_eval, w_pre and w_nout and evaluate length l_eval in um,
# and table, the points a side of the Liberty tables (5 unless given).
# dom_xor3_dr takes 4 by 4 tables to keep characterisation in its budget.

cell dom_and2_x1 function and2 drive x1 keeper_ratio 0.4
cell dom_and2_x2 function and2 drive x2 keeper_ratio 0.35
cell dom_and2_x4 function and2 drive x4 keeper_ratio 0.4
cell dom_ao21_x1 function ao21 drive x1 keeper_ratio 0.7 l_eval 0.18
cell dom_ao21_x2 function ao21 drive x2 keeper_ratio 0.65 l_eval 0.18
cell dom_ao21_x4 function ao21 drive x4 keeper_ratio 0.57 l_eval 0.18
cell dom_maj3_x1 function maj3 drive x1 keeper_ratio 0.65 l_eval 0.18
cell dom_maj3_x2 function maj3 drive x2 keeper_ratio 0.65 l_eval 0.18
cell dom_maj3_x4 function maj3 drive x4 keeper_ratio 0.57 l_eval 0.18
cell dom_xor3_dr_x1 function xor3 drive x1 keeper_ratio 0.9 l_eval 0.18 table 4
cell dom_xor3_dr_x2 function xor3 drive x2 keeper_ratio 0.85 l_eval 0.18 table 4
cell dom_xor3_dr_x4 function xor3 drive x4 keeper_ratio 0.75 l_eval 0.18 table 4

# Footer columns: switch width (N1, and the trimode diode N2), the ULP
# diode's width (P2 and N2), wait multiple (the trimode P1 is the multiple
# x 1.0 um, each ULP wait pfet the multiple x 0.5 um), C1's gate width and
# length, bypass width (N3), all in um, and the bits that the column
# serves. The generator also makes every other wait multiple of the
# ground-bounce paper's list.
footer sw_trimode_m15 kind trimode w_switch 50 wait_multiple 15 w_c1 10 l_c1 2 w_bypass 30 bits 4
footer sw_ulp_m15 kind ulp w_switch 50 w_diode 50 wait_multiple 15 w_c1 10 l_c1 2 w_bypass 30 bits 4
