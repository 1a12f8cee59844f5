* stand-in subcircuit with the ports of dom_and2_x1
.subckt dom_and2_x1 A B CLK Y VPWR VGND VNB
.ends
