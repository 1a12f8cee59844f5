v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dom_maj3: footed domino MAJ3, Y = CLK & ((A & B) | (B & C) | (A & C))} 180 -720 0 0 0.5 0.5 {}
T {Template: gen/schematic.tcl (schematic::netlist) overwrites W, L and mult
of every instance for each cell (dom_maj3_x1, _x2, _x4); the sizes drawn here
are only the defaults. Do not hand-edit sizes per cell.} 180 -690 0 0 0.3 0.3 {}
T {precharge} 120 -570 0 0 0.2 0.2 {layer=4}
T {keeper} 540 -580 0 0 0.2 0.2 {layer=4}
T {output inverter} 720 -400 0 0 0.2 0.2 {layer=4}
T {evaluate} 140 -380 0 0 0.2 0.2 {layer=4}
T {foot} 140 -260 0 0 0.2 0.2 {layer=4}
T {drawn as (A & B) | (C & (A | B))} 400 -250 0 0 0.2 0.2 {layer=4}
T {n2 precharge} 860 -420 0 0 0.2 0.2 {layer=4}
N 320 -600 520 -600 {lab=VPWR}
N 520 -600 700 -600 {lab=VPWR}
N 200 -600 320 -600 {lab=VPWR}
N 320 -600 320 -570 {lab=VPWR}
N 520 -600 520 -570 {lab=VPWR}
N 700 -600 700 -570 {lab=VPWR}
N 320 -510 320 -480 {lab=dynamic}
N 320 -480 320 -450 {lab=dynamic}
N 320 -480 460 -480 {lab=dynamic}
N 460 -480 460 -450 {lab=dynamic}
N 460 -480 520 -480 {lab=dynamic}
N 520 -510 520 -480 {lab=dynamic}
N 520 -480 660 -480 {lab=dynamic}
N 660 -540 660 -480 {lab=dynamic}
N 660 -480 660 -420 {lab=dynamic}
N 320 -390 320 -360 {lab=n1}
N 320 -300 320 -270 {lab=foot}
N 320 -270 460 -270 {lab=foot}
N 320 -210 320 -180 {lab=VGND}
N 700 -390 700 -180 {lab=VGND}
N 200 -180 320 -180 {lab=VGND}
N 320 -180 700 -180 {lab=VGND}
N 700 -510 700 -480 {lab=Y}
N 700 -480 700 -450 {lab=Y}
N 700 -480 800 -480 {lab=Y}
N 440 -540 480 -540 {lab=Y}
N 200 -540 280 -540 {lab=CLK}
N 240 -240 280 -240 {lab=CLK}
N 460 -390 460 -360 {lab=n2}
N 460 -360 600 -360 {lab=n2}
N 460 -300 460 -270 {lab=foot}
N 460 -270 600 -270 {lab=foot}
N 600 -300 600 -270 {lab=foot}
N 200 -420 280 -420 {lab=A}
N 200 -330 280 -330 {lab=B}
N 400 -420 420 -420 {lab=C}
N 400 -330 420 -330 {lab=A}
N 540 -330 560 -330 {lab=B}
C {devices/ipin.sym} 200 -420 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 200 -330 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 200 -480 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 200 -540 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} 800 -480 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} 200 -600 0 1 {name=p6 lab=VPWR}
C {devices/iopin.sym} 200 -180 0 1 {name=p7 lab=VGND}
C {devices/iopin.sym} 200 -120 0 1 {name=p8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=MPRE
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -420 0 0 {name=MA
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -330 0 0 {name=MB
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -420 0 0 {name=MC
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -330 0 0 {name=MA_2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -330 0 0 {name=MB_2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=MFOOT
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -540 0 0 {name=MKEEP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 680 -540 0 0 {name=MPOUT
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -420 0 0 {name=MNOUT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -540 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 700 -540 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 460 -420 0 1 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l9 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l10 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 440 -540 0 0 {name=l11 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l12 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l13 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 540 -330 0 0 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_wire.sym} 390 -480 0 0 {name=l16 sig_type=std_logic lab=dynamic}
C {devices/lab_wire.sym} 320 -375 3 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 460 -375 3 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 390 -270 0 0 {name=l19 sig_type=std_logic lab=foot}
C {sky130_fd_pr/pfet_01v8.sym} 900 -360 0 0 {name=MPRE_n2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l23 sig_type=std_logic lab=CLK}
