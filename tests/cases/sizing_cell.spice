* stand-in written in the form of an extracted dom_and2_x1, devices in Magic's order
.subckt dom_and2_x1 A B CLK Y VPWR VGND VNB
X0 VPWR dynamic Y VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.5 as=0.3 ps=2.5 w=1 l=0.15
X1 stack B foot VNB sky130_fd_pr__nfet_01v8_lvt ad=0.13 pd=1.1 as=0.13 ps=1.1 w=0.84 l=0.15
X2 dynamic A stack VNB sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.2 as=0.13 ps=1.1 w=0.84 l=0.15
X3 dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.2 ps=1.5 w=0.42 l=0.15
X4 VPWR Y dynamic VPWR sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.25
X5 VGND dynamic Y VNB sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X6 foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.13 pd=1.1 as=0.21 ps=1.4 w=0.84 l=0.15
Cw0 A dynamic 5e-17
.ends dom_and2_x1
