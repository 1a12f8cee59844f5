* xor3 logic stimulus cut off inside the CLK source
.param vdd=1.8
xdut a a_n b b_n c c_n clk y y_n vpwr vgnd vnb dom_xor3_dr_x2
va a 0 pwl(0 0 1000 0)
va_n a_n 0 pwl(0 0 5e-10 0 5.833333e-10 1.8 1000 1.8)
vb b 0 pwl(0 0 1000 0)
vb_n b_n 0 pwl(0 0 5e-10 0 5.833333e-10 1.8 1000 1.8)
vc c 0 pwl(0 0 1000 0)
vc_n c_n 0 pwl(0 0 5e-10 0 5.833333e-10 1.8 1000 1.8)
vclk clk 0 pwl(0 0
+ 2e-09 0
+ 2.0833333e-09
+ 3.5e-09 1.8
+ 3.5833333e-09 0
+ 1000 0)
.control
tran 3.33333e-11 4e-09 0 3.33333e-10
.endc
.end
