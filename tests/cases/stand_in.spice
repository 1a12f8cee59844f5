* stand-in subcircuit with the ports of a domino cell but no B
.subckt dom_and2_x1 A CLK Y VPWR VGND VNB
.ends
