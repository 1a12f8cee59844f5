# Domino cell layout

Every domino cell is drawn by one procedure, `layout::domino` in `gen/layout/domino.tcl`, from the cell's plan. The drawing primitives (rectangles, labels, contacts, via stacks and the spacing check between nets) are in `gen/layout/draw.tcl`, which the footer columns of `gen/layout/footer.tcl` share. The plan carries the device sizes and the evaluate network as a graph of devices (input, upper node, lower node), which `gen/network.tcl` reads from the function table in `gen/cells.tcl`. No cell has a case of its own.

## Floor plan

The cell is one bit pitch (4.08 um, 12 tracks) tall and a whole number of 0.46 um columns wide.

| band | holds |
|---|---|
| 0 to 0.24 um | VGND rail (met1) |
| 0.25 to 1.09 um | nfet diffusion: output nfets on the left, then the evaluate chain |
| 0.44 to 0.92 um | VNB strap (met2) and the substrate tap at the left edge |
| 1.28 to 2.04 um | poly contacts of the chain gates, in two rows that alternate from gate to gate, and the input pins (li1) |
| 2.38 um up | pfets: output pfets, then precharge, keeper and the keeper's own VPWR contact |
| 3.65 to 3.90 um | n-well tap, then the VPWR rail |

The output inverter sits at the left, its contacts on column centres. The last output nfet shares its VGND contact with the clocked foot, which is the first gate of the evaluate chain. The precharge pfet is the upper half of the foot's poly, so CLK is one gate. The keeper's drain shares its contact with the precharge pfet, and its source has a contact of its own with its own riser to VPWR.

The keeper's gate contact sits above its diffusion. A keeper wider than about 0.6 um (the room is 0.80 um at the least length) lifts that contact, and the output columns' li that reaches it, within li spacing of the n-well tap, so the tap is cut 0.3 um either side of the keeper's pad and of each output column. A piece of tap too short for a contact is left out, and the pieces that remain reach VPWR through the ground columns and the keeper's supply riser.

## Diffusion order

The foot and the evaluate devices are edges of one graph between VGND, the foot node, the internal nodes and the dynamic node. `network::chains` walks that graph from VGND along shared diffusion, one gate on each column centre and one diffusion contact on each column edge between them. Where the graph has more than two nodes of odd degree, the walk breaks the diffusion at each extra pair, and a break costs two columns. At x4 the network has two evaluate fingers, so every edge is taken twice and the walk returns to VGND at the far end.

For dom_ao21 and dom_maj3 at one finger, VGND and one other node are the only odd nodes, so one unbroken diffusion exists and is used. At two fingers every node is even and the walk is a circuit. The search tries the orders in turn, up to 256 of them, and keeps the first that routes.

## Routing

A node with more than one contact, an input with more than one gate, and the dynamic node where it does not end the chain are joined on horizontal tracks. A depth-first search puts the longest nets first and checks li1, met1 and met2 spacing against every shape already drawn. Each net's tracks are checked against the fixed shapes once, and a choice that leaves a later net with no track is dropped at once. That finds the same first assignment as a plain search, sooner.

| track | layer | centre (um) | takes |
|---|---|---|---|
| T0, T1 | met1 | 0.495, 0.865 | nodes, through an mcon on the diffusion contact |
| N1, N2, N3 | met2 | 1.19, 1.59, 1.99 | nodes through a met1 riser and via1, or inputs through a via1 on the gate's li1 |
| P1, P2 | met1 | 1.60, 1.975 | inputs, through an mcon on the gate's li1 |
| P3, P4, P5 | met1 | 2.40, 2.77, 3.14 | inputs whose pins can rise clear of the pfets' contacts |
| M4, M5, M6 | met2 | 2.59, 2.99, 3.39 | the same inputs, through a via1 |

The dynamic node leaves the chain on the output inverter's gate column and joins the gate contact there, so the met1 above the chain stays free for the upper input tracks.

dom_maj3_x4 has eight nets to join along the whole chain, `n2` among them out to its precharge pfet. Its first 72 orders find no track assignment, and the 73rd routes, after about 7 s of search.

Where no unbroken order routes at two fingers, the procedure folds the foot's two fingers into a diffusion of their own beside the VGND contact and walks the evaluate devices from the foot node. That costs one break but takes CLK off the length of the chain. No cell of the library needs it; the layout tests draw one that does (dom_and2_x4 with 0.42 um evaluate devices, too narrow for the two tracks inside their diffusion).

## Two output stages

dom_xor3_dr has two dynamic nodes, `dynamic` for Y and `dynamic_n` for Y_N, on one tree. Y's output stage (inverter, precharge pfet, keeper) is drawn at the left as in every other cell. Y_N's stage is the same stage drawn again and mirrored about the middle of the cell, so it sits at the right end. Both stages share their ground contact with the evaluate diffusion, so the chain must start and end on VGND, each end through a foot finger whose poly runs on up as that stage's precharge gate. The foot therefore has two fingers (MFOOT, m = 2) at every drive.

The tree alone has exactly two odd nodes, n_a and n_an, the nodes above A and A_N, so one unbroken diffusion runs from n_a to n_an through all ten devices. Its ends are internal nodes, though, so used as it stands each stage would need a diffusion of its own, two breaks in all. The layout instead cuts that walk once, where it passes between n_a and n_an, and hangs a foot and a stage on each piece:

    VGND CLK foot A n_a B even C dynamic C_N odd B_N n_a | n_an B odd C dynamic_n C_N even B_N n_an A_N foot CLK VGND

That is one break, and each dynamic node's single contact sits in the half nearer its own stage. Of the 40 such orders (`network::chains` with both ends on VGND), the layout tries first those that cross the fewest node nets at their densest place and then the fewest nets of any kind (`layout::crowding`); the order above crosses four node nets and nine in all, and routes first.

Three more things make room for the nets, every one of which crosses much of the cell:

- CLK joins the two feet on an upper met2 track (R4 to R6, centred as M4 to M6). It reaches the track from each foot's gate pad by an mcon, via1 and a met2 riser, because an li1 riser there would meet the stage's precharge and keeper contacts. Only two-stage cells take these tracks.
- A spare column of diffusion follows each foot, with the foot node's contact beside the next gate. It keeps the foot node's track clear of the CLK riser. The two spare columns cost 0.92 um.
- Where the last foot would take the other pad row from the first one, it moves one column right, so its pad clears the mirrored inverter's gate pad.

At x4 the tree keeps one evaluate finger and only the output inverters have four. A doubled tree crosses six node nets at its densest place in each of the 256 orders tried, and the cell has five node tracks.

## Evaluate length and secondary precharge

The evaluate devices take their length from the plan's l_eval. With a contact between every pair of gates on the 0.46 um column pitch, 0.18 um is the longest that fits (0.17 um contact, 0.055 um to each gate). The foot keeps 0.15 um, because its poly is also the precharge pfet.

Every node named in the function's precharge list gets a pfet_01v8 of the precharge pfet's size, gate on CLK. A cell of one stage and one evaluate finger draws it at the end of the chain: the chain ends on the node (dom_maj3_x1 and x2, node `n2`), whose last contact moves one column right, and a met2 strap there climbs to the pfet's drain. The pfet's gate is one more CLK terminal for the router.

Everywhere else the chain is crowded with input risers, so the pfet stands on end in the n-well above it. Its diffusion runs up from the drain contact, over a horizontal CLK poly bar that is its gate, to the source contact, whose li rises to VPWR. The drain reaches the node's own track by an li drop, which the router draws with the node's other terminals (an mcon on a met1 track, or an mcon, met1 and via1 on a met2 track). The drop must stay clear of the gates' pads, so a standing pfet needs a place without gates below it.

| cell | place | CLK |
|---|---|---|
| dom_xor3_dr (`odd`, `even`) | both pfets side by side above the diffusion break, which the layout widens by one column for them | the bar runs along the upper half to its own poly contact beside one of the output stages, where no input track passes, and CLK reaches that pad from its R track |
| dom_maj3_x4 (`n2`) | past the chain's last VGND contact | the last foot finger's poly runs on up and turns along the bar |

Widening the break cost dom_xor3_dr no width: it flips the pad rows of the second half, so the last foot no longer moves a column right to clear the mirrored inverter's pad. dom_maj3_x4 grew by one column, 0.46 um. A chain that does not end on a foot finger, such as one with its foot folded into a diffusion of its own, has no place for the standing pfet, and the order is refused.

## Cells as built

Widths from the LEF abstracts of this build. The chain, and in dom_maj3 the secondary precharge pfet after it, sets the width of every cell. dom_xor3_dr is two output stages, the twelve gates of the chain, one break widened by a column and two spare columns wide. The kit's areas are those of sky130_fd_sc_hd.

| cell | width (um) | columns | gates in diffusion order | area (um2) | kit cell, area (um2) |
|---|---|---|---|---|---|
| dom_and2_x1 | 3.22 | 7 | CLK B A | 13.14 | and2_1, 6.26 |
| dom_and2_x2 | 3.68 | 8 | CLK B A | 15.01 | and2_2, 7.51 |
| dom_and2_x4 | 5.98 | 13 | CLK B A A B CLK | 24.40 | and2_4, 8.76 |
| dom_ao21_x1 | 3.68 | 8 | CLK A2 A1 B1 | 15.01 | a21o_1, 7.51 |
| dom_ao21_x2 | 4.14 | 9 | CLK A2 A1 B1 | 16.89 | a21o_2, 8.76 |
| dom_ao21_x4 | 6.90 | 15 | CLK A2 A1 A1 A2 B1 B1 CLK | 28.15 | a21o_4, 15.01 |
| dom_maj3_x1 | 5.52 | 12 | CLK B A C A B, then the n2 precharge pfet | 22.52 | maj3_1, 10.01 |
| dom_maj3_x2 | 5.98 | 13 | CLK B A C A B, then the n2 precharge pfet | 24.40 | maj3_2, 11.26 |
| dom_maj3_x4 | 9.20 | 20 | CLK A C C B B A A B A B CLK, then the n2 precharge pfet | 37.54 | maj3_4, 13.76 |
| dom_xor3_dr_x1 | 10.58 | 23 | CLK A B C C_N B_N, break with the odd and even precharge pfets, B C C_N B_N A_N CLK | 43.17 | xor3_1, 23.77 |
| dom_xor3_dr_x2 | 11.50 | 25 | as x1 | 46.92 | xor3_2, 25.02 |
| dom_xor3_dr_x4 | 13.34 | 29 | as x1 | 54.43 | xor3_4, 27.53 |
