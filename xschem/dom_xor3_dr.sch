v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dom_xor3_dr: footed domino XOR3 with dual-rail inputs and outputs
Y = CLK & ((A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C))
Y_N = CLK & ((A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C))} 200 -1200 0 0 0.4 0.4 {}
T {Template: gen/schematic.tcl (schematic::netlist) overwrites W, L and mult
of every instance for each cell (dom_xor3_dr_x1, _x2, _x4). The sizes drawn here
are only the defaults. Every drive draws MPRE_odd and MPRE_even.} 200 -1090 0 0 0.3 0.3 {}
T {output inverter} 260 -980 0 0 0.2 0.2 {layer=4}
T {keeper} 490 -980 0 0 0.2 0.2 {layer=4}
T {precharge} 700 -980 0 0 0.2 0.2 {layer=4}
T {precharge} 1580 -980 0 0 0.2 0.2 {layer=4}
T {keeper} 1810 -980 0 0 0.2 0.2 {layer=4}
T {output inverter} 1980 -980 0 0 0.2 0.2 {layer=4}
T {evaluate tree} 600 -660 0 0 0.2 0.2 {layer=4}
T {C level} 620 -610 0 0 0.2 0.2 {layer=4}
T {B level} 620 -470 0 0 0.2 0.2 {layer=4}
T {A level} 620 -310 0 0 0.2 0.2 {layer=4}
T {foot} 960 -170 0 0 0.2 0.2 {layer=4}
T {secondary precharge} 1720 -630 0 0 0.2 0.2 {layer=4}
N 200 -940 320 -940 {lab=VPWR}
N 320 -940 520 -940 {lab=VPWR}
N 520 -940 740 -940 {lab=VPWR}
N 740 -940 1620 -940 {lab=VPWR}
N 1620 -940 1840 -940 {lab=VPWR}
N 1840 -940 2040 -940 {lab=VPWR}
N 320 -940 320 -910 {lab=VPWR}
N 520 -940 520 -910 {lab=VPWR}
N 740 -940 740 -910 {lab=VPWR}
N 1620 -940 1620 -910 {lab=VPWR}
N 1840 -940 1840 -910 {lab=VPWR}
N 2040 -940 2040 -910 {lab=VPWR}
N 740 -850 740 -820 {lab=dynamic}
N 520 -850 520 -820 {lab=dynamic}
N 360 -820 520 -820 {lab=dynamic}
N 520 -820 740 -820 {lab=dynamic}
N 360 -880 360 -820 {lab=dynamic}
N 360 -820 360 -760 {lab=dynamic}
N 740 -820 740 -700 {lab=dynamic}
N 740 -700 880 -700 {lab=dynamic}
N 880 -700 1280 -700 {lab=dynamic}
N 880 -700 880 -630 {lab=dynamic}
N 1280 -700 1280 -630 {lab=dynamic}
N 320 -850 320 -820 {lab=Y}
N 320 -820 320 -790 {lab=Y}
N 240 -820 320 -820 {lab=Y}
N 560 -880 600 -880 {lab=Y}
N 780 -880 800 -880 {lab=CLK}
N 1620 -850 1620 -820 {lab=dynamic_n}
N 1840 -850 1840 -820 {lab=dynamic_n}
N 1620 -820 1840 -820 {lab=dynamic_n}
N 1840 -820 2000 -820 {lab=dynamic_n}
N 2000 -880 2000 -820 {lab=dynamic_n}
N 2000 -820 2000 -760 {lab=dynamic_n}
N 1620 -820 1620 -670 {lab=dynamic_n}
N 1480 -670 1620 -670 {lab=dynamic_n}
N 1080 -670 1480 -670 {lab=dynamic_n}
N 1080 -670 1080 -630 {lab=dynamic_n}
N 1480 -670 1480 -630 {lab=dynamic_n}
N 2040 -850 2040 -820 {lab=Y_N}
N 2040 -820 2040 -790 {lab=Y_N}
N 2040 -820 2140 -820 {lab=Y_N}
N 1760 -880 1800 -880 {lab=Y_N}
N 1560 -880 1580 -880 {lab=CLK}
N 880 -570 880 -530 {lab=odd}
N 880 -530 880 -490 {lab=odd}
N 880 -530 1080 -530 {lab=odd}
N 1080 -570 1080 -530 {lab=odd}
N 1080 -530 1080 -490 {lab=odd}
N 1280 -570 1280 -530 {lab=even}
N 1280 -530 1280 -490 {lab=even}
N 1280 -530 1480 -530 {lab=even}
N 1480 -570 1480 -530 {lab=even}
N 1480 -530 1480 -490 {lab=even}
N 1080 -430 1080 -400 {lab=n_an}
N 1080 -400 1480 -400 {lab=n_an}
N 1480 -430 1480 -400 {lab=n_an}
N 1480 -400 1480 -330 {lab=n_an}
N 880 -430 880 -370 {lab=n_a}
N 880 -370 880 -330 {lab=n_a}
N 880 -370 1280 -370 {lab=n_a}
N 1280 -430 1280 -370 {lab=n_a}
N 880 -270 880 -230 {lab=foot}
N 880 -230 1180 -230 {lab=foot}
N 1180 -230 1480 -230 {lab=foot}
N 1480 -270 1480 -230 {lab=foot}
N 1180 -230 1180 -190 {lab=foot}
N 820 -600 840 -600 {lab=C_N}
N 1020 -600 1040 -600 {lab=C}
N 1220 -600 1240 -600 {lab=C}
N 1420 -600 1440 -600 {lab=C_N}
N 820 -460 840 -460 {lab=B_N}
N 1020 -460 1040 -460 {lab=B}
N 1220 -460 1240 -460 {lab=B}
N 1420 -460 1440 -460 {lab=B_N}
N 820 -300 840 -300 {lab=A}
N 1420 -300 1440 -300 {lab=A_N}
N 1120 -160 1140 -160 {lab=CLK}
N 320 -730 320 -80 {lab=VGND}
N 2040 -730 2040 -80 {lab=VGND}
N 1180 -130 1180 -80 {lab=VGND}
N 200 -80 320 -80 {lab=VGND}
N 320 -80 1180 -80 {lab=VGND}
N 1180 -80 2040 -80 {lab=VGND}
C {devices/ipin.sym} 200 -680 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 200 -650 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} 200 -620 0 0 {name=p3 lab=B}
C {devices/ipin.sym} 200 -590 0 0 {name=p4 lab=B_N}
C {devices/ipin.sym} 200 -560 0 0 {name=p5 lab=C}
C {devices/ipin.sym} 200 -530 0 0 {name=p6 lab=C_N}
C {devices/ipin.sym} 200 -480 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} 240 -820 0 1 {name=p8 lab=Y}
C {devices/opin.sym} 2140 -820 0 0 {name=p9 lab=Y_N}
C {devices/iopin.sym} 200 -940 0 1 {name=p10 lab=VPWR}
C {devices/iopin.sym} 200 -80 0 1 {name=p11 lab=VGND}
C {devices/iopin.sym} 200 -20 0 1 {name=p12 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 760 -880 0 1 {name=MPRE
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -880 0 1 {name=MKEEP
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -880 0 1 {name=MPOUT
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -760 0 1 {name=MNOUT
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -880 0 0 {name=MPRE_Y_N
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
C {sky130_fd_pr/pfet_01v8.sym} 1820 -880 0 0 {name=MKEEP_Y_N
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
C {sky130_fd_pr/pfet_01v8.sym} 2020 -880 0 0 {name=MPOUT_Y_N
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
C {sky130_fd_pr/nfet_01v8.sym} 2020 -760 0 0 {name=MNOUT_Y_N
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -160 0 0 {name=MFOOT
W=0.84
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -300 0 0 {name=MA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -300 0 0 {name=MA_N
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -460 0 0 {name=MB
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -460 0 0 {name=MB_2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -460 0 0 {name=MB_N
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -460 0 0 {name=MB_N_2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -600 0 0 {name=MC_N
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -600 0 0 {name=MC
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -600 0 0 {name=MC_2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -600 0 0 {name=MC_N_2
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=MPRE_odd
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=MPRE_even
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
C {devices/lab_pin.sym} 740 -880 0 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -880 0 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -880 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -760 0 0 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 800 -880 0 1 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 600 -880 0 1 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1620 -880 0 1 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1840 -880 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2040 -880 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2040 -760 0 1 {name=l10 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1560 -880 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1760 -880 0 0 {name=l12 sig_type=std_logic lab=Y_N}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l13 sig_type=std_logic lab=C_N}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l14 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l15 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l16 sig_type=std_logic lab=C_N}
C {devices/lab_pin.sym} 880 -600 0 1 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1080 -600 0 1 {name=l18 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1480 -600 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 -460 0 0 {name=l21 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l22 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l23 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1420 -460 0 0 {name=l24 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 880 -460 0 1 {name=l25 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1280 -460 0 1 {name=l27 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l30 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1180 -160 0 1 {name=l34 sig_type=std_logic lab=VNB}
C {devices/lab_wire.sym} 810 -700 0 0 {name=l35 sig_type=std_logic lab=dynamic}
C {devices/lab_wire.sym} 1550 -670 0 0 {name=l36 sig_type=std_logic lab=dynamic_n}
C {devices/lab_wire.sym} 960 -530 0 0 {name=l37 sig_type=std_logic lab=odd}
C {devices/lab_wire.sym} 1360 -530 0 0 {name=l38 sig_type=std_logic lab=even}
C {devices/lab_wire.sym} 960 -370 0 0 {name=l39 sig_type=std_logic lab=n_a}
C {devices/lab_wire.sym} 1380 -400 0 0 {name=l40 sig_type=std_logic lab=n_an}
C {devices/lab_wire.sym} 1020 -230 0 0 {name=l41 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l44 sig_type=std_logic lab=odd}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l46 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l47 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l48 sig_type=std_logic lab=even}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l49 sig_type=std_logic lab=CLK}
