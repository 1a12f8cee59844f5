v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -120 0 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A_N dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=B dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B_N dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=C dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C_N dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CLK dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
B 5 97.5 17.5 102.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VPWR dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=VGND dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VNB dir=inout}
T {@symname} -40 35 0 0 0.25 0.25 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
T {A} -75 -87 0 0 0.15 0.15 {}
T {A_N} -75 -67 0 0 0.15 0.15 {}
T {B} -75 -47 0 0 0.15 0.15 {}
T {B_N} -75 -27 0 0 0.15 0.15 {}
T {C} -75 -7 0 0 0.15 0.15 {}
T {C_N} -75 13 0 0 0.15 0.15 {}
T {CLK} -75 53 0 0 0.15 0.15 {}
T {Y} 75 -27 0 1 0.15 0.15 {}
T {Y_N} 75 13 0 1 0.15 0.15 {}
T {VPWR} 5 -97 0 0 0.15 0.15 {}
T {VGND} -20 95 2 1 0.15 0.15 {}
T {VNB} 20 95 2 1 0.15 0.15 {}
