v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -40 100 -40 {}
L 4 -20 80 -20 100 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VGND_V dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VBP dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SLEEP_N dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WAIT1_N dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=WAIT2_N dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=BYPASS dir=in}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
T {VGND_V} 75 -47 0 1 0.15 0.15 {}
T {VGND} -20 75 2 1 0.15 0.15 {}
T {VPWR} -20 -77 0 0 0.15 0.15 {}
T {VBP} 20 -77 0 0 0.15 0.15 {}
T {SLEEP_N} -75 -67 0 0 0.15 0.15 {}
T {WAIT1_N} -75 -27 0 0 0.15 0.15 {}
T {WAIT2_N} -75 13 0 0 0.15 0.15 {}
T {BYPASS} -75 53 0 0 0.15 0.15 {}
