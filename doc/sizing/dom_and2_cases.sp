dom_and2 glitch, contention and charge sharing on the extracted cells at keeper ratio x1 0.4, x2 0.35, x4 0.4
* Written by doc/sizing/cases.tcl on the extracted cells. The model section (tt, ss or sf) also sets VPWR and the temperature.

.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include EXTRACTED/dom_and2_x1.spice
.include EXTRACTED/dom_and2_x2.spice
.include EXTRACTED/dom_and2_x4.spice

.param vdd = 1.8

* SUPPLIES
VPWR vpwr 0 {vdd}
VGNDHIGH vgndhigh 0 0.3

* CLOCK
VCLK clk 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)

* GLITCH
VPULSE pulse 0 PWL(0 0 2.5n 0 2.55n {0.3*vdd} 2.75n {0.3*vdd} 2.8n 0)

* SHARING INPUTS
* Named by kind and by the input's value in the first and the second state.
VSHARE_LATE_01 share_late_01 0 PWL(0 0 7n 0 7.05n {vdd} 8.1n {vdd} 8.15n 0)
VSHARE_LATE_10 share_late_10 0 PWL(0 0 2.1n 0 2.15n {vdd} 4.1n {vdd} 4.15n 0)
VSHARE_LATE_11 share_late_11 0 PWL(0 0 2.1n 0 2.15n {vdd} 4.1n {vdd} 4.15n 0 7n 0 7.05n {vdd} 8.1n {vdd} 8.15n 0)
VSHARE_RISE_01 share_rise_01 0 PWL(0 0 6.1n 0 6.15n {vdd} 8.1n {vdd} 8.15n 0)
VSHARE_RISE_10 share_rise_10 0 PWL(0 0 2.1n 0 2.15n {vdd} 4.1n {vdd} 4.15n 0)
VSHARE_RISE_11 share_rise_11 0 PWL(0 0 2.1n 0 2.15n {vdd} 4.1n {vdd} 4.15n 0 6.1n 0 6.15n {vdd} 8.1n {vdd} 8.15n 0)
VSHARE_SET_01 share_set_01 0 PWL(0 0 4.1n 0 4.15n {vdd} 8.1n {vdd} 8.15n 0)
VSHARE_SET_10 share_set_10 0 PWL(0 0 0.1n 0 0.15n {vdd} 4.1n {vdd} 4.15n 0)
VSHARE_SET_11 share_set_11 0 PWL(0 0 0.1n 0 0.15n {vdd} 8.1n {vdd} 8.15n 0)

* X1 AT KEEPER RATIO 0.4
Xglitch_x1_r0p4_00 pulse pulse clk y_glitch_x1_r0p4_00 vpwr 0 0 dom_and2_x1
Cglitch_x1_r0p4_00 y_glitch_x1_r0p4_00 0 2f
Xglitch_x1_r0p4_01 pulse vpwr clk y_glitch_x1_r0p4_01 vpwr 0 0 dom_and2_x1
Cglitch_x1_r0p4_01 y_glitch_x1_r0p4_01 0 2f
Xglitch_x1_r0p4_10 vpwr pulse clk y_glitch_x1_r0p4_10 vpwr 0 0 dom_and2_x1
Cglitch_x1_r0p4_10 y_glitch_x1_r0p4_10 0 2f
Xcontention_x1_r0p4_11 vpwr vpwr clk y_contention_x1_r0p4_11 vpwr vgndhigh 0 dom_and2_x1
Ccontention_x1_r0p4_11 y_contention_x1_r0p4_11 0 2f
Xsharing_x1_r0p4_rise_00_00 0 0 clk y_sharing_x1_r0p4_rise_00_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_00_00 y_sharing_x1_r0p4_rise_00_00 0 2f
Xsharing_x1_r0p4_rise_00_01 0 share_rise_01 clk y_sharing_x1_r0p4_rise_00_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_00_01 y_sharing_x1_r0p4_rise_00_01 0 2f
Xsharing_x1_r0p4_rise_00_10 share_rise_01 0 clk y_sharing_x1_r0p4_rise_00_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_00_10 y_sharing_x1_r0p4_rise_00_10 0 2f
Xsharing_x1_r0p4_rise_01_00 0 share_rise_10 clk y_sharing_x1_r0p4_rise_01_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_01_00 y_sharing_x1_r0p4_rise_01_00 0 2f
Xsharing_x1_r0p4_rise_01_01 0 share_rise_11 clk y_sharing_x1_r0p4_rise_01_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_01_01 y_sharing_x1_r0p4_rise_01_01 0 2f
Xsharing_x1_r0p4_rise_01_10 share_rise_01 share_rise_10 clk y_sharing_x1_r0p4_rise_01_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_01_10 y_sharing_x1_r0p4_rise_01_10 0 2f
Xsharing_x1_r0p4_rise_10_00 share_rise_10 0 clk y_sharing_x1_r0p4_rise_10_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_10_00 y_sharing_x1_r0p4_rise_10_00 0 2f
Xsharing_x1_r0p4_rise_10_01 share_rise_10 share_rise_01 clk y_sharing_x1_r0p4_rise_10_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_10_01 y_sharing_x1_r0p4_rise_10_01 0 2f
Xsharing_x1_r0p4_rise_10_10 share_rise_11 0 clk y_sharing_x1_r0p4_rise_10_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_10_10 y_sharing_x1_r0p4_rise_10_10 0 2f
Xsharing_x1_r0p4_rise_11_00 share_rise_10 share_rise_10 clk y_sharing_x1_r0p4_rise_11_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_11_00 y_sharing_x1_r0p4_rise_11_00 0 2f
Xsharing_x1_r0p4_rise_11_01 share_rise_10 share_rise_11 clk y_sharing_x1_r0p4_rise_11_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_11_01 y_sharing_x1_r0p4_rise_11_01 0 2f
Xsharing_x1_r0p4_rise_11_10 share_rise_11 share_rise_10 clk y_sharing_x1_r0p4_rise_11_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_rise_11_10 y_sharing_x1_r0p4_rise_11_10 0 2f
Xsharing_x1_r0p4_late_00_00 0 0 clk y_sharing_x1_r0p4_late_00_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_00_00 y_sharing_x1_r0p4_late_00_00 0 2f
Xsharing_x1_r0p4_late_00_01 0 share_late_01 clk y_sharing_x1_r0p4_late_00_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_00_01 y_sharing_x1_r0p4_late_00_01 0 2f
Xsharing_x1_r0p4_late_00_10 share_late_01 0 clk y_sharing_x1_r0p4_late_00_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_00_10 y_sharing_x1_r0p4_late_00_10 0 2f
Xsharing_x1_r0p4_late_01_00 0 share_late_10 clk y_sharing_x1_r0p4_late_01_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_01_00 y_sharing_x1_r0p4_late_01_00 0 2f
Xsharing_x1_r0p4_late_01_01 0 share_late_11 clk y_sharing_x1_r0p4_late_01_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_01_01 y_sharing_x1_r0p4_late_01_01 0 2f
Xsharing_x1_r0p4_late_01_10 share_late_01 share_late_10 clk y_sharing_x1_r0p4_late_01_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_01_10 y_sharing_x1_r0p4_late_01_10 0 2f
Xsharing_x1_r0p4_late_10_00 share_late_10 0 clk y_sharing_x1_r0p4_late_10_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_10_00 y_sharing_x1_r0p4_late_10_00 0 2f
Xsharing_x1_r0p4_late_10_01 share_late_10 share_late_01 clk y_sharing_x1_r0p4_late_10_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_10_01 y_sharing_x1_r0p4_late_10_01 0 2f
Xsharing_x1_r0p4_late_10_10 share_late_11 0 clk y_sharing_x1_r0p4_late_10_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_10_10 y_sharing_x1_r0p4_late_10_10 0 2f
Xsharing_x1_r0p4_late_11_00 share_late_10 share_late_10 clk y_sharing_x1_r0p4_late_11_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_11_00 y_sharing_x1_r0p4_late_11_00 0 2f
Xsharing_x1_r0p4_late_11_01 share_late_10 share_late_11 clk y_sharing_x1_r0p4_late_11_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_11_01 y_sharing_x1_r0p4_late_11_01 0 2f
Xsharing_x1_r0p4_late_11_10 share_late_11 share_late_10 clk y_sharing_x1_r0p4_late_11_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_late_11_10 y_sharing_x1_r0p4_late_11_10 0 2f
Xsharing_x1_r0p4_set_00_00 0 0 clk y_sharing_x1_r0p4_set_00_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_00_00 y_sharing_x1_r0p4_set_00_00 0 2f
Xsharing_x1_r0p4_set_00_01 0 share_set_01 clk y_sharing_x1_r0p4_set_00_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_00_01 y_sharing_x1_r0p4_set_00_01 0 2f
Xsharing_x1_r0p4_set_00_10 share_set_01 0 clk y_sharing_x1_r0p4_set_00_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_00_10 y_sharing_x1_r0p4_set_00_10 0 2f
Xsharing_x1_r0p4_set_01_00 0 share_set_10 clk y_sharing_x1_r0p4_set_01_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_01_00 y_sharing_x1_r0p4_set_01_00 0 2f
Xsharing_x1_r0p4_set_01_01 0 share_set_11 clk y_sharing_x1_r0p4_set_01_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_01_01 y_sharing_x1_r0p4_set_01_01 0 2f
Xsharing_x1_r0p4_set_01_10 share_set_01 share_set_10 clk y_sharing_x1_r0p4_set_01_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_01_10 y_sharing_x1_r0p4_set_01_10 0 2f
Xsharing_x1_r0p4_set_10_00 share_set_10 0 clk y_sharing_x1_r0p4_set_10_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_10_00 y_sharing_x1_r0p4_set_10_00 0 2f
Xsharing_x1_r0p4_set_10_01 share_set_10 share_set_01 clk y_sharing_x1_r0p4_set_10_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_10_01 y_sharing_x1_r0p4_set_10_01 0 2f
Xsharing_x1_r0p4_set_10_10 share_set_11 0 clk y_sharing_x1_r0p4_set_10_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_10_10 y_sharing_x1_r0p4_set_10_10 0 2f
Xsharing_x1_r0p4_set_11_00 share_set_10 share_set_10 clk y_sharing_x1_r0p4_set_11_00 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_11_00 y_sharing_x1_r0p4_set_11_00 0 2f
Xsharing_x1_r0p4_set_11_01 share_set_10 share_set_11 clk y_sharing_x1_r0p4_set_11_01 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_11_01 y_sharing_x1_r0p4_set_11_01 0 2f
Xsharing_x1_r0p4_set_11_10 share_set_11 share_set_10 clk y_sharing_x1_r0p4_set_11_10 vpwr 0 0 dom_and2_x1
Csharing_x1_r0p4_set_11_10 y_sharing_x1_r0p4_set_11_10 0 2f

* X2 AT KEEPER RATIO 0.35
Xglitch_x2_r0p35_00 pulse pulse clk y_glitch_x2_r0p35_00 vpwr 0 0 dom_and2_x2
Cglitch_x2_r0p35_00 y_glitch_x2_r0p35_00 0 4f
Xglitch_x2_r0p35_01 pulse vpwr clk y_glitch_x2_r0p35_01 vpwr 0 0 dom_and2_x2
Cglitch_x2_r0p35_01 y_glitch_x2_r0p35_01 0 4f
Xglitch_x2_r0p35_10 vpwr pulse clk y_glitch_x2_r0p35_10 vpwr 0 0 dom_and2_x2
Cglitch_x2_r0p35_10 y_glitch_x2_r0p35_10 0 4f
Xcontention_x2_r0p35_11 vpwr vpwr clk y_contention_x2_r0p35_11 vpwr vgndhigh 0 dom_and2_x2
Ccontention_x2_r0p35_11 y_contention_x2_r0p35_11 0 4f
Xsharing_x2_r0p35_rise_00_00 0 0 clk y_sharing_x2_r0p35_rise_00_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_00_00 y_sharing_x2_r0p35_rise_00_00 0 4f
Xsharing_x2_r0p35_rise_00_01 0 share_rise_01 clk y_sharing_x2_r0p35_rise_00_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_00_01 y_sharing_x2_r0p35_rise_00_01 0 4f
Xsharing_x2_r0p35_rise_00_10 share_rise_01 0 clk y_sharing_x2_r0p35_rise_00_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_00_10 y_sharing_x2_r0p35_rise_00_10 0 4f
Xsharing_x2_r0p35_rise_01_00 0 share_rise_10 clk y_sharing_x2_r0p35_rise_01_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_01_00 y_sharing_x2_r0p35_rise_01_00 0 4f
Xsharing_x2_r0p35_rise_01_01 0 share_rise_11 clk y_sharing_x2_r0p35_rise_01_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_01_01 y_sharing_x2_r0p35_rise_01_01 0 4f
Xsharing_x2_r0p35_rise_01_10 share_rise_01 share_rise_10 clk y_sharing_x2_r0p35_rise_01_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_01_10 y_sharing_x2_r0p35_rise_01_10 0 4f
Xsharing_x2_r0p35_rise_10_00 share_rise_10 0 clk y_sharing_x2_r0p35_rise_10_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_10_00 y_sharing_x2_r0p35_rise_10_00 0 4f
Xsharing_x2_r0p35_rise_10_01 share_rise_10 share_rise_01 clk y_sharing_x2_r0p35_rise_10_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_10_01 y_sharing_x2_r0p35_rise_10_01 0 4f
Xsharing_x2_r0p35_rise_10_10 share_rise_11 0 clk y_sharing_x2_r0p35_rise_10_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_10_10 y_sharing_x2_r0p35_rise_10_10 0 4f
Xsharing_x2_r0p35_rise_11_00 share_rise_10 share_rise_10 clk y_sharing_x2_r0p35_rise_11_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_11_00 y_sharing_x2_r0p35_rise_11_00 0 4f
Xsharing_x2_r0p35_rise_11_01 share_rise_10 share_rise_11 clk y_sharing_x2_r0p35_rise_11_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_11_01 y_sharing_x2_r0p35_rise_11_01 0 4f
Xsharing_x2_r0p35_rise_11_10 share_rise_11 share_rise_10 clk y_sharing_x2_r0p35_rise_11_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_rise_11_10 y_sharing_x2_r0p35_rise_11_10 0 4f
Xsharing_x2_r0p35_late_00_00 0 0 clk y_sharing_x2_r0p35_late_00_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_00_00 y_sharing_x2_r0p35_late_00_00 0 4f
Xsharing_x2_r0p35_late_00_01 0 share_late_01 clk y_sharing_x2_r0p35_late_00_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_00_01 y_sharing_x2_r0p35_late_00_01 0 4f
Xsharing_x2_r0p35_late_00_10 share_late_01 0 clk y_sharing_x2_r0p35_late_00_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_00_10 y_sharing_x2_r0p35_late_00_10 0 4f
Xsharing_x2_r0p35_late_01_00 0 share_late_10 clk y_sharing_x2_r0p35_late_01_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_01_00 y_sharing_x2_r0p35_late_01_00 0 4f
Xsharing_x2_r0p35_late_01_01 0 share_late_11 clk y_sharing_x2_r0p35_late_01_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_01_01 y_sharing_x2_r0p35_late_01_01 0 4f
Xsharing_x2_r0p35_late_01_10 share_late_01 share_late_10 clk y_sharing_x2_r0p35_late_01_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_01_10 y_sharing_x2_r0p35_late_01_10 0 4f
Xsharing_x2_r0p35_late_10_00 share_late_10 0 clk y_sharing_x2_r0p35_late_10_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_10_00 y_sharing_x2_r0p35_late_10_00 0 4f
Xsharing_x2_r0p35_late_10_01 share_late_10 share_late_01 clk y_sharing_x2_r0p35_late_10_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_10_01 y_sharing_x2_r0p35_late_10_01 0 4f
Xsharing_x2_r0p35_late_10_10 share_late_11 0 clk y_sharing_x2_r0p35_late_10_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_10_10 y_sharing_x2_r0p35_late_10_10 0 4f
Xsharing_x2_r0p35_late_11_00 share_late_10 share_late_10 clk y_sharing_x2_r0p35_late_11_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_11_00 y_sharing_x2_r0p35_late_11_00 0 4f
Xsharing_x2_r0p35_late_11_01 share_late_10 share_late_11 clk y_sharing_x2_r0p35_late_11_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_11_01 y_sharing_x2_r0p35_late_11_01 0 4f
Xsharing_x2_r0p35_late_11_10 share_late_11 share_late_10 clk y_sharing_x2_r0p35_late_11_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_late_11_10 y_sharing_x2_r0p35_late_11_10 0 4f
Xsharing_x2_r0p35_set_00_00 0 0 clk y_sharing_x2_r0p35_set_00_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_00_00 y_sharing_x2_r0p35_set_00_00 0 4f
Xsharing_x2_r0p35_set_00_01 0 share_set_01 clk y_sharing_x2_r0p35_set_00_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_00_01 y_sharing_x2_r0p35_set_00_01 0 4f
Xsharing_x2_r0p35_set_00_10 share_set_01 0 clk y_sharing_x2_r0p35_set_00_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_00_10 y_sharing_x2_r0p35_set_00_10 0 4f
Xsharing_x2_r0p35_set_01_00 0 share_set_10 clk y_sharing_x2_r0p35_set_01_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_01_00 y_sharing_x2_r0p35_set_01_00 0 4f
Xsharing_x2_r0p35_set_01_01 0 share_set_11 clk y_sharing_x2_r0p35_set_01_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_01_01 y_sharing_x2_r0p35_set_01_01 0 4f
Xsharing_x2_r0p35_set_01_10 share_set_01 share_set_10 clk y_sharing_x2_r0p35_set_01_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_01_10 y_sharing_x2_r0p35_set_01_10 0 4f
Xsharing_x2_r0p35_set_10_00 share_set_10 0 clk y_sharing_x2_r0p35_set_10_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_10_00 y_sharing_x2_r0p35_set_10_00 0 4f
Xsharing_x2_r0p35_set_10_01 share_set_10 share_set_01 clk y_sharing_x2_r0p35_set_10_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_10_01 y_sharing_x2_r0p35_set_10_01 0 4f
Xsharing_x2_r0p35_set_10_10 share_set_11 0 clk y_sharing_x2_r0p35_set_10_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_10_10 y_sharing_x2_r0p35_set_10_10 0 4f
Xsharing_x2_r0p35_set_11_00 share_set_10 share_set_10 clk y_sharing_x2_r0p35_set_11_00 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_11_00 y_sharing_x2_r0p35_set_11_00 0 4f
Xsharing_x2_r0p35_set_11_01 share_set_10 share_set_11 clk y_sharing_x2_r0p35_set_11_01 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_11_01 y_sharing_x2_r0p35_set_11_01 0 4f
Xsharing_x2_r0p35_set_11_10 share_set_11 share_set_10 clk y_sharing_x2_r0p35_set_11_10 vpwr 0 0 dom_and2_x2
Csharing_x2_r0p35_set_11_10 y_sharing_x2_r0p35_set_11_10 0 4f

* X4 AT KEEPER RATIO 0.4
Xglitch_x4_r0p4_00 pulse pulse clk y_glitch_x4_r0p4_00 vpwr 0 0 dom_and2_x4
Cglitch_x4_r0p4_00 y_glitch_x4_r0p4_00 0 8f
Xglitch_x4_r0p4_01 pulse vpwr clk y_glitch_x4_r0p4_01 vpwr 0 0 dom_and2_x4
Cglitch_x4_r0p4_01 y_glitch_x4_r0p4_01 0 8f
Xglitch_x4_r0p4_10 vpwr pulse clk y_glitch_x4_r0p4_10 vpwr 0 0 dom_and2_x4
Cglitch_x4_r0p4_10 y_glitch_x4_r0p4_10 0 8f
Xcontention_x4_r0p4_11 vpwr vpwr clk y_contention_x4_r0p4_11 vpwr vgndhigh 0 dom_and2_x4
Ccontention_x4_r0p4_11 y_contention_x4_r0p4_11 0 8f
Xsharing_x4_r0p4_rise_00_00 0 0 clk y_sharing_x4_r0p4_rise_00_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_00_00 y_sharing_x4_r0p4_rise_00_00 0 8f
Xsharing_x4_r0p4_rise_00_01 0 share_rise_01 clk y_sharing_x4_r0p4_rise_00_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_00_01 y_sharing_x4_r0p4_rise_00_01 0 8f
Xsharing_x4_r0p4_rise_00_10 share_rise_01 0 clk y_sharing_x4_r0p4_rise_00_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_00_10 y_sharing_x4_r0p4_rise_00_10 0 8f
Xsharing_x4_r0p4_rise_01_00 0 share_rise_10 clk y_sharing_x4_r0p4_rise_01_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_01_00 y_sharing_x4_r0p4_rise_01_00 0 8f
Xsharing_x4_r0p4_rise_01_01 0 share_rise_11 clk y_sharing_x4_r0p4_rise_01_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_01_01 y_sharing_x4_r0p4_rise_01_01 0 8f
Xsharing_x4_r0p4_rise_01_10 share_rise_01 share_rise_10 clk y_sharing_x4_r0p4_rise_01_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_01_10 y_sharing_x4_r0p4_rise_01_10 0 8f
Xsharing_x4_r0p4_rise_10_00 share_rise_10 0 clk y_sharing_x4_r0p4_rise_10_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_10_00 y_sharing_x4_r0p4_rise_10_00 0 8f
Xsharing_x4_r0p4_rise_10_01 share_rise_10 share_rise_01 clk y_sharing_x4_r0p4_rise_10_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_10_01 y_sharing_x4_r0p4_rise_10_01 0 8f
Xsharing_x4_r0p4_rise_10_10 share_rise_11 0 clk y_sharing_x4_r0p4_rise_10_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_10_10 y_sharing_x4_r0p4_rise_10_10 0 8f
Xsharing_x4_r0p4_rise_11_00 share_rise_10 share_rise_10 clk y_sharing_x4_r0p4_rise_11_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_11_00 y_sharing_x4_r0p4_rise_11_00 0 8f
Xsharing_x4_r0p4_rise_11_01 share_rise_10 share_rise_11 clk y_sharing_x4_r0p4_rise_11_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_11_01 y_sharing_x4_r0p4_rise_11_01 0 8f
Xsharing_x4_r0p4_rise_11_10 share_rise_11 share_rise_10 clk y_sharing_x4_r0p4_rise_11_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_rise_11_10 y_sharing_x4_r0p4_rise_11_10 0 8f
Xsharing_x4_r0p4_late_00_00 0 0 clk y_sharing_x4_r0p4_late_00_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_00_00 y_sharing_x4_r0p4_late_00_00 0 8f
Xsharing_x4_r0p4_late_00_01 0 share_late_01 clk y_sharing_x4_r0p4_late_00_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_00_01 y_sharing_x4_r0p4_late_00_01 0 8f
Xsharing_x4_r0p4_late_00_10 share_late_01 0 clk y_sharing_x4_r0p4_late_00_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_00_10 y_sharing_x4_r0p4_late_00_10 0 8f
Xsharing_x4_r0p4_late_01_00 0 share_late_10 clk y_sharing_x4_r0p4_late_01_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_01_00 y_sharing_x4_r0p4_late_01_00 0 8f
Xsharing_x4_r0p4_late_01_01 0 share_late_11 clk y_sharing_x4_r0p4_late_01_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_01_01 y_sharing_x4_r0p4_late_01_01 0 8f
Xsharing_x4_r0p4_late_01_10 share_late_01 share_late_10 clk y_sharing_x4_r0p4_late_01_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_01_10 y_sharing_x4_r0p4_late_01_10 0 8f
Xsharing_x4_r0p4_late_10_00 share_late_10 0 clk y_sharing_x4_r0p4_late_10_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_10_00 y_sharing_x4_r0p4_late_10_00 0 8f
Xsharing_x4_r0p4_late_10_01 share_late_10 share_late_01 clk y_sharing_x4_r0p4_late_10_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_10_01 y_sharing_x4_r0p4_late_10_01 0 8f
Xsharing_x4_r0p4_late_10_10 share_late_11 0 clk y_sharing_x4_r0p4_late_10_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_10_10 y_sharing_x4_r0p4_late_10_10 0 8f
Xsharing_x4_r0p4_late_11_00 share_late_10 share_late_10 clk y_sharing_x4_r0p4_late_11_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_11_00 y_sharing_x4_r0p4_late_11_00 0 8f
Xsharing_x4_r0p4_late_11_01 share_late_10 share_late_11 clk y_sharing_x4_r0p4_late_11_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_11_01 y_sharing_x4_r0p4_late_11_01 0 8f
Xsharing_x4_r0p4_late_11_10 share_late_11 share_late_10 clk y_sharing_x4_r0p4_late_11_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_late_11_10 y_sharing_x4_r0p4_late_11_10 0 8f
Xsharing_x4_r0p4_set_00_00 0 0 clk y_sharing_x4_r0p4_set_00_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_00_00 y_sharing_x4_r0p4_set_00_00 0 8f
Xsharing_x4_r0p4_set_00_01 0 share_set_01 clk y_sharing_x4_r0p4_set_00_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_00_01 y_sharing_x4_r0p4_set_00_01 0 8f
Xsharing_x4_r0p4_set_00_10 share_set_01 0 clk y_sharing_x4_r0p4_set_00_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_00_10 y_sharing_x4_r0p4_set_00_10 0 8f
Xsharing_x4_r0p4_set_01_00 0 share_set_10 clk y_sharing_x4_r0p4_set_01_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_01_00 y_sharing_x4_r0p4_set_01_00 0 8f
Xsharing_x4_r0p4_set_01_01 0 share_set_11 clk y_sharing_x4_r0p4_set_01_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_01_01 y_sharing_x4_r0p4_set_01_01 0 8f
Xsharing_x4_r0p4_set_01_10 share_set_01 share_set_10 clk y_sharing_x4_r0p4_set_01_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_01_10 y_sharing_x4_r0p4_set_01_10 0 8f
Xsharing_x4_r0p4_set_10_00 share_set_10 0 clk y_sharing_x4_r0p4_set_10_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_10_00 y_sharing_x4_r0p4_set_10_00 0 8f
Xsharing_x4_r0p4_set_10_01 share_set_10 share_set_01 clk y_sharing_x4_r0p4_set_10_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_10_01 y_sharing_x4_r0p4_set_10_01 0 8f
Xsharing_x4_r0p4_set_10_10 share_set_11 0 clk y_sharing_x4_r0p4_set_10_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_10_10 y_sharing_x4_r0p4_set_10_10 0 8f
Xsharing_x4_r0p4_set_11_00 share_set_10 share_set_10 clk y_sharing_x4_r0p4_set_11_00 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_11_00 y_sharing_x4_r0p4_set_11_00 0 8f
Xsharing_x4_r0p4_set_11_01 share_set_10 share_set_11 clk y_sharing_x4_r0p4_set_11_01 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_11_01 y_sharing_x4_r0p4_set_11_01 0 8f
Xsharing_x4_r0p4_set_11_10 share_set_11 share_set_10 clk y_sharing_x4_r0p4_set_11_10 vpwr 0 0 dom_and2_x4
Csharing_x4_r0p4_set_11_10 y_sharing_x4_r0p4_set_11_10 0 8f

.control
set corner = CORNER
strcmp other $corner "tt"
if $other = 0
  set vdd = 1.8
  set temperature = 25
end
strcmp other $corner "ss"
if $other = 0
  set vdd = 1.6
  set temperature = 100
end
strcmp other $corner "sf"
if $other = 0
  set vdd = 1.95
  set temperature = 125
end
alterparam vdd = $vdd
reset
option temp = $temperature
save v(clk)
save v(xglitch_x1_r0p4_00.dynamic)
save v(xglitch_x1_r0p4_01.dynamic)
save v(xglitch_x1_r0p4_10.dynamic)
save v(y_contention_x1_r0p4_11)
save v(xsharing_x1_r0p4_rise_00_00.dynamic)
save v(xsharing_x1_r0p4_rise_00_01.dynamic)
save v(xsharing_x1_r0p4_rise_00_10.dynamic)
save v(xsharing_x1_r0p4_rise_01_00.dynamic)
save v(xsharing_x1_r0p4_rise_01_01.dynamic)
save v(xsharing_x1_r0p4_rise_01_10.dynamic)
save v(xsharing_x1_r0p4_rise_10_00.dynamic)
save v(xsharing_x1_r0p4_rise_10_01.dynamic)
save v(xsharing_x1_r0p4_rise_10_10.dynamic)
save v(xsharing_x1_r0p4_rise_11_00.dynamic)
save v(xsharing_x1_r0p4_rise_11_01.dynamic)
save v(xsharing_x1_r0p4_rise_11_10.dynamic)
save v(xsharing_x1_r0p4_late_00_00.dynamic)
save v(xsharing_x1_r0p4_late_00_01.dynamic)
save v(xsharing_x1_r0p4_late_00_10.dynamic)
save v(xsharing_x1_r0p4_late_01_00.dynamic)
save v(xsharing_x1_r0p4_late_01_01.dynamic)
save v(xsharing_x1_r0p4_late_01_10.dynamic)
save v(xsharing_x1_r0p4_late_10_00.dynamic)
save v(xsharing_x1_r0p4_late_10_01.dynamic)
save v(xsharing_x1_r0p4_late_10_10.dynamic)
save v(xsharing_x1_r0p4_late_11_00.dynamic)
save v(xsharing_x1_r0p4_late_11_01.dynamic)
save v(xsharing_x1_r0p4_late_11_10.dynamic)
save v(xsharing_x1_r0p4_set_00_00.dynamic)
save v(xsharing_x1_r0p4_set_00_01.dynamic)
save v(xsharing_x1_r0p4_set_00_10.dynamic)
save v(xsharing_x1_r0p4_set_01_00.dynamic)
save v(xsharing_x1_r0p4_set_01_01.dynamic)
save v(xsharing_x1_r0p4_set_01_10.dynamic)
save v(xsharing_x1_r0p4_set_10_00.dynamic)
save v(xsharing_x1_r0p4_set_10_01.dynamic)
save v(xsharing_x1_r0p4_set_10_10.dynamic)
save v(xsharing_x1_r0p4_set_11_00.dynamic)
save v(xsharing_x1_r0p4_set_11_01.dynamic)
save v(xsharing_x1_r0p4_set_11_10.dynamic)
save v(xglitch_x2_r0p35_00.dynamic)
save v(xglitch_x2_r0p35_01.dynamic)
save v(xglitch_x2_r0p35_10.dynamic)
save v(y_contention_x2_r0p35_11)
save v(xsharing_x2_r0p35_rise_00_00.dynamic)
save v(xsharing_x2_r0p35_rise_00_01.dynamic)
save v(xsharing_x2_r0p35_rise_00_10.dynamic)
save v(xsharing_x2_r0p35_rise_01_00.dynamic)
save v(xsharing_x2_r0p35_rise_01_01.dynamic)
save v(xsharing_x2_r0p35_rise_01_10.dynamic)
save v(xsharing_x2_r0p35_rise_10_00.dynamic)
save v(xsharing_x2_r0p35_rise_10_01.dynamic)
save v(xsharing_x2_r0p35_rise_10_10.dynamic)
save v(xsharing_x2_r0p35_rise_11_00.dynamic)
save v(xsharing_x2_r0p35_rise_11_01.dynamic)
save v(xsharing_x2_r0p35_rise_11_10.dynamic)
save v(xsharing_x2_r0p35_late_00_00.dynamic)
save v(xsharing_x2_r0p35_late_00_01.dynamic)
save v(xsharing_x2_r0p35_late_00_10.dynamic)
save v(xsharing_x2_r0p35_late_01_00.dynamic)
save v(xsharing_x2_r0p35_late_01_01.dynamic)
save v(xsharing_x2_r0p35_late_01_10.dynamic)
save v(xsharing_x2_r0p35_late_10_00.dynamic)
save v(xsharing_x2_r0p35_late_10_01.dynamic)
save v(xsharing_x2_r0p35_late_10_10.dynamic)
save v(xsharing_x2_r0p35_late_11_00.dynamic)
save v(xsharing_x2_r0p35_late_11_01.dynamic)
save v(xsharing_x2_r0p35_late_11_10.dynamic)
save v(xsharing_x2_r0p35_set_00_00.dynamic)
save v(xsharing_x2_r0p35_set_00_01.dynamic)
save v(xsharing_x2_r0p35_set_00_10.dynamic)
save v(xsharing_x2_r0p35_set_01_00.dynamic)
save v(xsharing_x2_r0p35_set_01_01.dynamic)
save v(xsharing_x2_r0p35_set_01_10.dynamic)
save v(xsharing_x2_r0p35_set_10_00.dynamic)
save v(xsharing_x2_r0p35_set_10_01.dynamic)
save v(xsharing_x2_r0p35_set_10_10.dynamic)
save v(xsharing_x2_r0p35_set_11_00.dynamic)
save v(xsharing_x2_r0p35_set_11_01.dynamic)
save v(xsharing_x2_r0p35_set_11_10.dynamic)
save v(xglitch_x4_r0p4_00.dynamic)
save v(xglitch_x4_r0p4_01.dynamic)
save v(xglitch_x4_r0p4_10.dynamic)
save v(y_contention_x4_r0p4_11)
save v(xsharing_x4_r0p4_rise_00_00.dynamic)
save v(xsharing_x4_r0p4_rise_00_01.dynamic)
save v(xsharing_x4_r0p4_rise_00_10.dynamic)
save v(xsharing_x4_r0p4_rise_01_00.dynamic)
save v(xsharing_x4_r0p4_rise_01_01.dynamic)
save v(xsharing_x4_r0p4_rise_01_10.dynamic)
save v(xsharing_x4_r0p4_rise_10_00.dynamic)
save v(xsharing_x4_r0p4_rise_10_01.dynamic)
save v(xsharing_x4_r0p4_rise_10_10.dynamic)
save v(xsharing_x4_r0p4_rise_11_00.dynamic)
save v(xsharing_x4_r0p4_rise_11_01.dynamic)
save v(xsharing_x4_r0p4_rise_11_10.dynamic)
save v(xsharing_x4_r0p4_late_00_00.dynamic)
save v(xsharing_x4_r0p4_late_00_01.dynamic)
save v(xsharing_x4_r0p4_late_00_10.dynamic)
save v(xsharing_x4_r0p4_late_01_00.dynamic)
save v(xsharing_x4_r0p4_late_01_01.dynamic)
save v(xsharing_x4_r0p4_late_01_10.dynamic)
save v(xsharing_x4_r0p4_late_10_00.dynamic)
save v(xsharing_x4_r0p4_late_10_01.dynamic)
save v(xsharing_x4_r0p4_late_10_10.dynamic)
save v(xsharing_x4_r0p4_late_11_00.dynamic)
save v(xsharing_x4_r0p4_late_11_01.dynamic)
save v(xsharing_x4_r0p4_late_11_10.dynamic)
save v(xsharing_x4_r0p4_set_00_00.dynamic)
save v(xsharing_x4_r0p4_set_00_01.dynamic)
save v(xsharing_x4_r0p4_set_00_10.dynamic)
save v(xsharing_x4_r0p4_set_01_00.dynamic)
save v(xsharing_x4_r0p4_set_01_01.dynamic)
save v(xsharing_x4_r0p4_set_01_10.dynamic)
save v(xsharing_x4_r0p4_set_10_00.dynamic)
save v(xsharing_x4_r0p4_set_10_01.dynamic)
save v(xsharing_x4_r0p4_set_10_10.dynamic)
save v(xsharing_x4_r0p4_set_11_00.dynamic)
save v(xsharing_x4_r0p4_set_11_01.dynamic)
save v(xsharing_x4_r0p4_set_11_10.dynamic)

tran 1p 8.2n 0 2p

meas tran low_glitch_x1_r0p4_00 min v(xglitch_x1_r0p4_00.dynamic) from=2n to=4n
meas tran low_glitch_x1_r0p4_01 min v(xglitch_x1_r0p4_01.dynamic) from=2n to=4n
meas tran low_glitch_x1_r0p4_10 min v(xglitch_x1_r0p4_10.dynamic) from=2n to=4n
meas tran delay_contention_x1_r0p4_11 trig v(clk) val=$vdd/2 rise=1 targ v(y_contention_x1_r0p4_11) val=0.9*$vdd rise=1
meas tran top_contention_x1_r0p4_11 max v(y_contention_x1_r0p4_11) from=2n to=4n
meas tran low_sharing_x1_r0p4_rise_00_00 min v(xsharing_x1_r0p4_rise_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_00_01 min v(xsharing_x1_r0p4_rise_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_00_10 min v(xsharing_x1_r0p4_rise_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_01_00 min v(xsharing_x1_r0p4_rise_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_01_01 min v(xsharing_x1_r0p4_rise_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_01_10 min v(xsharing_x1_r0p4_rise_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_10_00 min v(xsharing_x1_r0p4_rise_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_10_01 min v(xsharing_x1_r0p4_rise_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_10_10 min v(xsharing_x1_r0p4_rise_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_11_00 min v(xsharing_x1_r0p4_rise_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_11_01 min v(xsharing_x1_r0p4_rise_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_rise_11_10 min v(xsharing_x1_r0p4_rise_11_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_00_00 min v(xsharing_x1_r0p4_late_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_00_01 min v(xsharing_x1_r0p4_late_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_00_10 min v(xsharing_x1_r0p4_late_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_01_00 min v(xsharing_x1_r0p4_late_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_01_01 min v(xsharing_x1_r0p4_late_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_01_10 min v(xsharing_x1_r0p4_late_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_10_00 min v(xsharing_x1_r0p4_late_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_10_01 min v(xsharing_x1_r0p4_late_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_10_10 min v(xsharing_x1_r0p4_late_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_11_00 min v(xsharing_x1_r0p4_late_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_11_01 min v(xsharing_x1_r0p4_late_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_late_11_10 min v(xsharing_x1_r0p4_late_11_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_00_00 min v(xsharing_x1_r0p4_set_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_00_01 min v(xsharing_x1_r0p4_set_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_00_10 min v(xsharing_x1_r0p4_set_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_01_00 min v(xsharing_x1_r0p4_set_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_01_01 min v(xsharing_x1_r0p4_set_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_01_10 min v(xsharing_x1_r0p4_set_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_10_00 min v(xsharing_x1_r0p4_set_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_10_01 min v(xsharing_x1_r0p4_set_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_10_10 min v(xsharing_x1_r0p4_set_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_11_00 min v(xsharing_x1_r0p4_set_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_11_01 min v(xsharing_x1_r0p4_set_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x1_r0p4_set_11_10 min v(xsharing_x1_r0p4_set_11_10.dynamic) from=6n to=8n
meas tran low_glitch_x2_r0p35_00 min v(xglitch_x2_r0p35_00.dynamic) from=2n to=4n
meas tran low_glitch_x2_r0p35_01 min v(xglitch_x2_r0p35_01.dynamic) from=2n to=4n
meas tran low_glitch_x2_r0p35_10 min v(xglitch_x2_r0p35_10.dynamic) from=2n to=4n
meas tran delay_contention_x2_r0p35_11 trig v(clk) val=$vdd/2 rise=1 targ v(y_contention_x2_r0p35_11) val=0.9*$vdd rise=1
meas tran top_contention_x2_r0p35_11 max v(y_contention_x2_r0p35_11) from=2n to=4n
meas tran low_sharing_x2_r0p35_rise_00_00 min v(xsharing_x2_r0p35_rise_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_00_01 min v(xsharing_x2_r0p35_rise_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_00_10 min v(xsharing_x2_r0p35_rise_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_01_00 min v(xsharing_x2_r0p35_rise_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_01_01 min v(xsharing_x2_r0p35_rise_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_01_10 min v(xsharing_x2_r0p35_rise_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_10_00 min v(xsharing_x2_r0p35_rise_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_10_01 min v(xsharing_x2_r0p35_rise_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_10_10 min v(xsharing_x2_r0p35_rise_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_11_00 min v(xsharing_x2_r0p35_rise_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_11_01 min v(xsharing_x2_r0p35_rise_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_rise_11_10 min v(xsharing_x2_r0p35_rise_11_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_00_00 min v(xsharing_x2_r0p35_late_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_00_01 min v(xsharing_x2_r0p35_late_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_00_10 min v(xsharing_x2_r0p35_late_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_01_00 min v(xsharing_x2_r0p35_late_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_01_01 min v(xsharing_x2_r0p35_late_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_01_10 min v(xsharing_x2_r0p35_late_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_10_00 min v(xsharing_x2_r0p35_late_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_10_01 min v(xsharing_x2_r0p35_late_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_10_10 min v(xsharing_x2_r0p35_late_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_11_00 min v(xsharing_x2_r0p35_late_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_11_01 min v(xsharing_x2_r0p35_late_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_late_11_10 min v(xsharing_x2_r0p35_late_11_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_00_00 min v(xsharing_x2_r0p35_set_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_00_01 min v(xsharing_x2_r0p35_set_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_00_10 min v(xsharing_x2_r0p35_set_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_01_00 min v(xsharing_x2_r0p35_set_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_01_01 min v(xsharing_x2_r0p35_set_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_01_10 min v(xsharing_x2_r0p35_set_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_10_00 min v(xsharing_x2_r0p35_set_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_10_01 min v(xsharing_x2_r0p35_set_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_10_10 min v(xsharing_x2_r0p35_set_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_11_00 min v(xsharing_x2_r0p35_set_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_11_01 min v(xsharing_x2_r0p35_set_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x2_r0p35_set_11_10 min v(xsharing_x2_r0p35_set_11_10.dynamic) from=6n to=8n
meas tran low_glitch_x4_r0p4_00 min v(xglitch_x4_r0p4_00.dynamic) from=2n to=4n
meas tran low_glitch_x4_r0p4_01 min v(xglitch_x4_r0p4_01.dynamic) from=2n to=4n
meas tran low_glitch_x4_r0p4_10 min v(xglitch_x4_r0p4_10.dynamic) from=2n to=4n
meas tran delay_contention_x4_r0p4_11 trig v(clk) val=$vdd/2 rise=1 targ v(y_contention_x4_r0p4_11) val=0.9*$vdd rise=1
meas tran top_contention_x4_r0p4_11 max v(y_contention_x4_r0p4_11) from=2n to=4n
meas tran low_sharing_x4_r0p4_rise_00_00 min v(xsharing_x4_r0p4_rise_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_00_01 min v(xsharing_x4_r0p4_rise_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_00_10 min v(xsharing_x4_r0p4_rise_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_01_00 min v(xsharing_x4_r0p4_rise_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_01_01 min v(xsharing_x4_r0p4_rise_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_01_10 min v(xsharing_x4_r0p4_rise_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_10_00 min v(xsharing_x4_r0p4_rise_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_10_01 min v(xsharing_x4_r0p4_rise_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_10_10 min v(xsharing_x4_r0p4_rise_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_11_00 min v(xsharing_x4_r0p4_rise_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_11_01 min v(xsharing_x4_r0p4_rise_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_rise_11_10 min v(xsharing_x4_r0p4_rise_11_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_00_00 min v(xsharing_x4_r0p4_late_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_00_01 min v(xsharing_x4_r0p4_late_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_00_10 min v(xsharing_x4_r0p4_late_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_01_00 min v(xsharing_x4_r0p4_late_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_01_01 min v(xsharing_x4_r0p4_late_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_01_10 min v(xsharing_x4_r0p4_late_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_10_00 min v(xsharing_x4_r0p4_late_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_10_01 min v(xsharing_x4_r0p4_late_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_10_10 min v(xsharing_x4_r0p4_late_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_11_00 min v(xsharing_x4_r0p4_late_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_11_01 min v(xsharing_x4_r0p4_late_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_late_11_10 min v(xsharing_x4_r0p4_late_11_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_00_00 min v(xsharing_x4_r0p4_set_00_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_00_01 min v(xsharing_x4_r0p4_set_00_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_00_10 min v(xsharing_x4_r0p4_set_00_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_01_00 min v(xsharing_x4_r0p4_set_01_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_01_01 min v(xsharing_x4_r0p4_set_01_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_01_10 min v(xsharing_x4_r0p4_set_01_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_10_00 min v(xsharing_x4_r0p4_set_10_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_10_01 min v(xsharing_x4_r0p4_set_10_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_10_10 min v(xsharing_x4_r0p4_set_10_10.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_11_00 min v(xsharing_x4_r0p4_set_11_00.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_11_01 min v(xsharing_x4_r0p4_set_11_01.dynamic) from=6n to=8n
meas tran low_sharing_x4_r0p4_set_11_10 min v(xsharing_x4_r0p4_set_11_10.dynamic) from=6n to=8n

echo "deck done"
.endc

.end
