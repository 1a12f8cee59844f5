v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_ulp: ULP-diode footer with two parallel wait pfets and a bypass across the diode} 40 -860 0 0 0.5 0.5 {}
T {Template: gen/schematic.tcl (schematic::netlist) overwrites W, L and mult
of every instance for each switch (sw_ulp_m1 to _m15); the sizes drawn here
are only the defaults. N1 is the sleep device. P2 and N2 form the ULP diode
from VMID (anode) to VGND (cathode) through MID, each gate on the opposite
terminal, P2 in its own n-well on VMID. C1 is the gate capacitor on VMID,
N3 the bypass, and P1 and P3 the wait pfets on the well VBP.
Reading drawn: the ground-bounce paper (section III.A) turns P3 on first and
then P1. The two are the same size, so here the first is P1 on WAIT1_N and
the second P3 on WAIT2_N. C1 sits on VMID as in section II. VPWR passes
through the column and reaches no device.} 40 -830 0 0 0.3 0.3 {}
N 60 -600 60 -560 {lab=SLEEP_N}
N 180 -600 180 -560 {lab=WAIT1_N}
N 300 -600 300 -560 {lab=WAIT2_N}
N 420 -600 420 -560 {lab=BYPASS}
N 540 -600 540 -560 {lab=VGND_V}
N 660 -600 660 -560 {lab=VGND}
N 780 -600 780 -560 {lab=VPWR}
N 900 -600 900 -560 {lab=VBP}
C {devices/ipin.sym} 60 -600 0 0 {name=p1 lab=SLEEP_N}
C {devices/ipin.sym} 180 -600 0 0 {name=p2 lab=WAIT1_N}
C {devices/ipin.sym} 300 -600 0 0 {name=p3 lab=WAIT2_N}
C {devices/ipin.sym} 420 -600 0 0 {name=p4 lab=BYPASS}
C {devices/iopin.sym} 540 -600 0 0 {name=p5 lab=VGND_V}
C {devices/iopin.sym} 660 -600 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} 780 -600 0 0 {name=p7 lab=VPWR}
C {devices/iopin.sym} 900 -600 0 0 {name=p8 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=N1
W=20
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=P2
W=20
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=N2
W=20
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=C1
W=10
L=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=N3
W=8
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -420 0 0 {name=P1
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -420 0 0 {name=P3
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l1 sig_type=std_logic lab=VGND_V}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l2 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l3 sig_type=std_logic lab=SLEEP_N}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l4 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l5 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l8 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l13 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l15 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l17 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l19 sig_type=std_logic lab=BYPASS}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l20 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l21 sig_type=std_logic lab=VGND_V}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l23 sig_type=std_logic lab=WAIT1_N}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l25 sig_type=std_logic lab=VGND_V}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l26 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l27 sig_type=std_logic lab=WAIT2_N}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 60 -560 0 0 {name=l29 sig_type=std_logic lab=SLEEP_N}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l30 sig_type=std_logic lab=WAIT1_N}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l31 sig_type=std_logic lab=WAIT2_N}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l32 sig_type=std_logic lab=BYPASS}
C {devices/lab_pin.sym} 540 -560 0 0 {name=l33 sig_type=std_logic lab=VGND_V}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l34 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l36 sig_type=std_logic lab=VBP}
