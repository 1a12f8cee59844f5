dom_and2 sizing sweep, schematic level, one process section per run

.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER

* SIZES
.param vdd = 1.8
.param vgnd_high = 0.6
.param wpre = 0.42 weval = 0.84 wnout = 0.42 ratio = 0.3

* CELL
* Junction areas follow the schematic defaults (one finger, 0.29 um drain) so that the
* dynamic node carries diffusion capacitance before any layout exists.
* With stack=2 every evaluate device and the foot get a second finger, and the keeper
* ratio is taken over the two-finger device.
.subckt dom_and2 A B CLK Y VPWR VGND VNB fingers=1 cdyn=1.5f stack=1
.param keeper_wl = {ratio*stack*weval/0.15}
.param lkeep = {keeper_wl > 2.8 ? 0.15 : floor(0.42/keeper_wl/0.01 + 0.5)*0.01}
.param wkeep = {keeper_wl > 2.8 ? floor(keeper_wl*0.15/0.01 + 0.5)*0.01 : 0.42}
XMPRE dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W={wpre}
+ ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
XMKEEP dyn Y VPWR VPWR sky130_fd_pr__pfet_01v8 L={lkeep} W={wkeep}
+ ad={wkeep*0.29} as={wkeep*0.29} pd={2*(wkeep+0.29)} ps={2*(wkeep+0.29)}
XMA dyn A stack VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={weval} m={stack}
+ ad={weval*0.29} as={weval*0.29} pd={2*(weval+0.29)} ps={2*(weval+0.29)}
XMB stack B foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={weval} m={stack}
+ ad={weval*0.29} as={weval*0.29} pd={2*(weval+0.29)} ps={2*(weval+0.29)}
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W={weval} m={stack}
+ ad={weval*0.29} as={weval*0.29} pd={2*(weval+0.29)} ps={2*(weval+0.29)}
XMPOUT Y dyn VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 m={fingers}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOUT Y dyn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W={wnout} m={fingers}
+ ad={wnout*0.29} as={wnout*0.29} pd={2*(wnout+0.29)} ps={2*(wnout+0.29)}
Cwire dyn VGND {cdyn}
.ends

* LOAD
* Wiring plus the gate of one inverter at the kit's x1 sizes.
.subckt load Y VPWR VGND VNB cload=2f
XMP out Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out Y VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cwire Y VGND {cload}
.ends

* SUPPLIES
VPWR vpwr 0 {vdd}
VNB vnb 0 0
VGHI vghi 0 {vgnd_high}

* STIMULUS
* CLK rises at 0.5 ns. Glitches start at 1.0 ns and have a 200 ps flat top.
VCLK clk 0 PWL(0 0 0.5n 0 0.55n {vdd})
VHIGH high 0 {vdd}
VGLITCH glitch 0 PULSE(0 {0.3*vdd} 1n 50p 50p 200p 10n)

* X1
Xg1ab glitch glitch clk yg1ab vpwr 0 vnb dom_and2 fingers=1 cdyn=1.5f
Xg1b high glitch clk yg1b vpwr 0 vnb dom_and2 fingers=1 cdyn=1.5f
Xg1a glitch high clk yg1a vpwr 0 vnb dom_and2 fingers=1 cdyn=1.5f
Xc1 high high clk yc1 vpwr vghi vnb dom_and2 fingers=1 cdyn=1.5f
Xd1 high high clk yd1 vpwr 0 vnb dom_and2 fingers=1 cdyn=1.5f
Xlg1ab yg1ab vpwr 0 vnb load cload=2f
Xlg1b yg1b vpwr 0 vnb load cload=2f
Xlg1a yg1a vpwr 0 vnb load cload=2f
Xlc1 yc1 vpwr vghi vnb load cload=2f
Xld1 yd1 vpwr 0 vnb load cload=2f

* X2
Xg2ab glitch glitch clk yg2ab vpwr 0 vnb dom_and2 fingers=2 cdyn=2f
Xg2b high glitch clk yg2b vpwr 0 vnb dom_and2 fingers=2 cdyn=2f
Xg2a glitch high clk yg2a vpwr 0 vnb dom_and2 fingers=2 cdyn=2f
Xc2 high high clk yc2 vpwr vghi vnb dom_and2 fingers=2 cdyn=2f
Xd2 high high clk yd2 vpwr 0 vnb dom_and2 fingers=2 cdyn=2f
Xlg2ab yg2ab vpwr 0 vnb load cload=4f
Xlg2b yg2b vpwr 0 vnb load cload=4f
Xlg2a yg2a vpwr 0 vnb load cload=4f
Xlc2 yc2 vpwr vghi vnb load cload=4f
Xld2 yd2 vpwr 0 vnb load cload=4f

* X4
Xg4ab glitch glitch clk yg4ab vpwr 0 vnb dom_and2 fingers=4 cdyn=3f
Xg4b high glitch clk yg4b vpwr 0 vnb dom_and2 fingers=4 cdyn=3f
Xg4a glitch high clk yg4a vpwr 0 vnb dom_and2 fingers=4 cdyn=3f
Xc4 high high clk yc4 vpwr vghi vnb dom_and2 fingers=4 cdyn=3f
Xd4 high high clk yd4 vpwr 0 vnb dom_and2 fingers=4 cdyn=3f
Xlg4ab yg4ab vpwr 0 vnb load cload=8f
Xlg4b yg4b vpwr 0 vnb load cload=8f
Xlg4a yg4a vpwr 0 vnb load cload=8f
Xlc4 yc4 vpwr vghi vnb load cload=8f
Xld4 yd4 vpwr 0 vnb load cload=8f

* X4 WITH TWO EVALUATE FINGERS
Xg4wab glitch glitch clk yg4wab vpwr 0 vnb dom_and2 fingers=4 cdyn=3f stack=2
Xg4wb high glitch clk yg4wb vpwr 0 vnb dom_and2 fingers=4 cdyn=3f stack=2
Xg4wa glitch high clk yg4wa vpwr 0 vnb dom_and2 fingers=4 cdyn=3f stack=2
Xc4w high high clk yc4w vpwr vghi vnb dom_and2 fingers=4 cdyn=3f stack=2
Xd4w high high clk yd4w vpwr 0 vnb dom_and2 fingers=4 cdyn=3f stack=2
Xlg4wab yg4wab vpwr 0 vnb load cload=8f
Xlg4wb yg4wb vpwr 0 vnb load cload=8f
Xlg4wa yg4wa vpwr 0 vnb load cload=8f
Xlc4w yc4w vpwr vghi vnb load cload=8f
Xld4w yd4w vpwr 0 vnb load cload=8f

.control
set num_threads=1
set corner = CORNER

* SUPPLY AND TEMPERATURE
set vdd = 1.8
set temperature = 25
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

* SWEEP
* The temperature is set again after every reset, because reset restores the deck's options.
* A delay that never reaches its level within the window is printed as -1 and counts as a failure.
foreach wnout 0.42 0.52 0.65
  foreach wpre 0.42 0.5
    foreach weval 0.65 0.84
      foreach ratio 0.1 0.2 0.25 0.3 0.35 0.4 0.5 0.7
        alterparam wnout = $wnout
        alterparam wpre = $wpre
        alterparam weval = $weval
        alterparam ratio = $ratio
        reset
        option temp = $temperature
        tran 1p 3.5n 0 2p

        foreach drive 1 2 4 4w
          let contention = -1e-9
          let delay = -1e-12
          meas tran low_ab min v(xg{$drive}ab.dyn) from=0.5n to=3.5n
          meas tran low_b min v(xg{$drive}b.dyn) from=0.5n to=3.5n
          meas tran low_a min v(xg{$drive}a.dyn) from=0.5n to=3.5n
          meas tran contention trig v(clk) val=$vdd/2 rise=1 targ v(yc{$drive}) val=0.9*$vdd rise=1
          meas tran delay trig v(clk) val=$vdd/2 rise=1 targ v(yd{$drive}) val=$vdd/2 rise=1
          let droop_ab = 100*($vdd - low_ab)/$vdd
          let droop_b = 100*($vdd - low_b)/$vdd
          let droop_a = 100*($vdd - low_a)/$vdd
          let contention_ns = contention*1e9
          let delay_ps = delay*1e12
          let wkeep = @m.xc{$drive}.xmkeep.msky130_fd_pr__pfet_01v8[w]*1e6
          let lkeep = @m.xc{$drive}.xmkeep.msky130_fd_pr__pfet_01v8[l]*1e6
          echo "point $corner x$drive ratio $ratio weval $weval wpre $wpre wnout $wnout wkeep $&wkeep lkeep $&lkeep droop_ab $&droop_ab droop_b $&droop_b droop_a $&droop_a contention_ns $&contention_ns delay_ps $&delay_ps"
        end

        destroy all
      end
    end
  end
end
.endc

.end
