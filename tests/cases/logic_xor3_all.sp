* xor3 logic stimulus: every legal state once in evaluate
.param vdd=1.8
.include "dom_xor3_dr_x2.spice"
xdut a a_n b b_n c c_n clk y y_n vpwr vgnd vnb dom_xor3_dr_x2
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

va a 0 pwl(0 0 3.65e-08 0 3.65833333e-08 1.8 7.25e-08 1.8
+ 7.25833333e-08 0 1000 0)
va_n a_n 0 pwl(0 0 5e-10 0 5.833333e-10 1.8 3.65e-08 1.8
+ 3.65833333e-08 0 1000 0)
vb b 0 pwl(0 0 1.25e-08 0 1.25833333e-08 1.8 2.45e-08 1.8
+ 2.45833333e-08 0 4.85e-08 0 4.85833333e-08 1.8 6.05e-08 1.8
+ 6.05833333e-08 0 8.45e-08 0 8.45833333e-08 1.8 9.65e-08 1.8
+ 9.65833333e-08 0 1000 0)
vb_n b_n 0 pwl(0 0 5e-10 0 5.833333e-10 1.8 1.25e-08 1.8
+ 1.25833333e-08 0 3.65e-08 0 3.65833333e-08 1.8 4.85e-08 1.8
+ 4.85833333e-08 0 7.25e-08 0 7.25833333e-08 1.8 8.45e-08 1.8
+ 8.45833333e-08 0 1000 0)
vc c 0 pwl(0 0 4.5e-09 0 4.5833333e-09 1.8 8.5e-09 1.8
+ 8.5833333e-09 0 1.65e-08 0 1.65833333e-08 1.8 2.05e-08 1.8
+ 2.05833333e-08 0 2.85e-08 0 2.85833333e-08 1.8 3.25e-08 1.8
+ 3.25833333e-08 0 4.05e-08 0 4.05833333e-08 1.8 4.45e-08 1.8
+ 4.45833333e-08 0 5.25e-08 0 5.25833333e-08 1.8 5.65e-08 1.8
+ 5.65833333e-08 0 6.45e-08 0 6.45833333e-08 1.8 6.85e-08 1.8
+ 6.85833333e-08 0 7.65e-08 0 7.65833333e-08 1.8 8.05e-08 1.8
+ 8.05833333e-08 0 8.85e-08 0 8.85833333e-08 1.8 9.25e-08 1.8
+ 9.25833333e-08 0 1.005e-07 0 1.00583333e-07 1.8 1.045e-07 1.8
+ 1.04583333e-07 0 1000 0)
vc_n c_n 0 pwl(0 0 5e-10 0 5.833333e-10 1.8 4.5e-09 1.8
+ 4.5833333e-09 0 1.25e-08 0 1.25833333e-08 1.8 1.65e-08 1.8
+ 1.65833333e-08 0 2.45e-08 0 2.45833333e-08 1.8 2.85e-08 1.8
+ 2.85833333e-08 0 3.65e-08 0 3.65833333e-08 1.8 4.05e-08 1.8
+ 4.05833333e-08 0 4.85e-08 0 4.85833333e-08 1.8 5.25e-08 1.8
+ 5.25833333e-08 0 6.05e-08 0 6.05833333e-08 1.8 6.45e-08 1.8
+ 6.45833333e-08 0 7.25e-08 0 7.25833333e-08 1.8 7.65e-08 1.8
+ 7.65833333e-08 0 8.45e-08 0 8.45833333e-08 1.8 8.85e-08 1.8
+ 8.85833333e-08 0 9.65e-08 0 9.65833333e-08 1.8 1.005e-07 1.8
+ 1.00583333e-07 0 1000 0)
vclk clk 0 pwl(0 0 2e-09 0 2.0833333e-09 1.8 3.5e-09 1.8
+ 3.5833333e-09 0 6e-09 0 6.0833333e-09 1.8 7.5e-09 1.8
+ 7.5833333e-09 0 1e-08 0 1.00833333e-08 1.8 1.15e-08 1.8
+ 1.15833333e-08 0 1.4e-08 0 1.40833333e-08 1.8 1.55e-08 1.8
+ 1.55833333e-08 0 1.8e-08 0 1.80833333e-08 1.8 1.95e-08 1.8
+ 1.95833333e-08 0 2.2e-08 0 2.20833333e-08 1.8 2.35e-08 1.8
+ 2.35833333e-08 0 2.6e-08 0 2.60833333e-08 1.8 2.75e-08 1.8
+ 2.75833333e-08 0 3e-08 0 3.00833333e-08 1.8 3.15e-08 1.8
+ 3.15833333e-08 0 3.4e-08 0 3.40833333e-08 1.8 3.55e-08 1.8
+ 3.55833333e-08 0 3.8e-08 0 3.80833333e-08 1.8 3.95e-08 1.8
+ 3.95833333e-08 0 4.2e-08 0 4.20833333e-08 1.8 4.35e-08 1.8
+ 4.35833333e-08 0 4.6e-08 0 4.60833333e-08 1.8 4.75e-08 1.8
+ 4.75833333e-08 0 5e-08 0 5.00833333e-08 1.8 5.15e-08 1.8
+ 5.15833333e-08 0 5.4e-08 0 5.40833333e-08 1.8 5.55e-08 1.8
+ 5.55833333e-08 0 5.8e-08 0 5.80833333e-08 1.8 5.95e-08 1.8
+ 5.95833333e-08 0 6.2e-08 0 6.20833333e-08 1.8 6.35e-08 1.8
+ 6.35833333e-08 0 6.6e-08 0 6.60833333e-08 1.8 6.75e-08 1.8
+ 6.75833333e-08 0 7e-08 0 7.00833333e-08 1.8 7.15e-08 1.8
+ 7.15833333e-08 0 7.4e-08 0 7.40833333e-08 1.8 7.55e-08 1.8
+ 7.55833333e-08 0 7.8e-08 0 7.80833333e-08 1.8 7.95e-08 1.8
+ 7.95833333e-08 0 8.2e-08 0 8.20833333e-08 1.8 8.35e-08 1.8
+ 8.35833333e-08 0 8.6e-08 0 8.60833333e-08 1.8 8.75e-08 1.8
+ 8.75833333e-08 0 9e-08 0 9.00833333e-08 1.8 9.15e-08 1.8
+ 9.15833333e-08 0 9.4e-08 0 9.40833333e-08 1.8 9.55e-08 1.8
+ 9.55833333e-08 0 9.8e-08 0 9.80833333e-08 1.8 9.95e-08 1.8
+ 9.95833333e-08 0 1.02e-07 0 1.02083333e-07 1.8 1.035e-07 1.8
+ 1.03583333e-07 0 1.06e-07 0 1.06083333e-07 1.8 1.075e-07 1.8
+ 1.07583333e-07 0 1000 0)
vpull0_y pull0_y 0 pwl(0 0
+ 1000 0)
.control
tran 3.33333e-11 1.08e-07 0 3.33333e-10
quit
.endc
.end
