dom_and2 charge sharing, contention, glitch and delay on the extracted netlists

.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include EXTRACTED/dom_and2_x1.spice
.include EXTRACTED/dom_and2_x2.spice
.include EXTRACTED/dom_and2_x4.spice

.param vdd = 1.8

* SUPPLIES
VPWR vpwr 0 {vdd}
VGNDHIGH vgndhigh 0 0.6

* CLOCK
VCLK clk 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)

* INPUTS RISING IN EVALUATE
* The late copy of A rises 1 ns after CLK instead of 100 ps, once the CLK coupling on the dynamic node has bled off.
VBRISE brise 0 PWL(0 0 2.1n 0 2.15n {vdd} 4.1n {vdd} 4.15n 0)
VARISE arise 0 PWL(0 0 6.1n 0 6.15n {vdd} 8.1n {vdd} 8.15n 0)
VALATE alate 0 PWL(0 0 7n 0 7.05n {vdd} 8.1n {vdd} 8.15n 0)

* INPUTS SET IN PRECHARGE
VBSET bset 0 PWL(0 0 0.1n 0 0.15n {vdd} 4.1n {vdd} 4.15n 0)
VASET aset 0 PWL(0 0 4.1n 0 4.15n {vdd} 8.1n {vdd} 8.15n 0)

* GLITCH
* 30 % of VDD with 50 ps edges and a 200 ps flat top, starting 0.45 ns after CLK reaches VPWR
VPULSE pulse 0 PWL(0 0 2.5n 0 2.55n {0.3*vdd} 2.75n {0.3*vdd} 2.8n 0)

* X1
Xrise1 arise brise clk yrise1 vpwr 0 0 dom_and2_x1
Xlate1 alate brise clk ylate1 vpwr 0 0 dom_and2_x1
Xset1 aset bset clk yset1 vpwr 0 0 dom_and2_x1
Xcontention1 vpwr vpwr clk ycontention1 vpwr vgndhigh 0 dom_and2_x1
Crise1 yrise1 0 2f
Clate1 ylate1 0 2f
Cset1 yset1 0 2f
Ccontention1 ycontention1 0 2f

Xpulseab1 pulse pulse clk ypulseab1 vpwr 0 0 dom_and2_x1
Xpulseb1 vpwr pulse clk ypulseb1 vpwr 0 0 dom_and2_x1
Xpulsea1 pulse vpwr clk ypulsea1 vpwr 0 0 dom_and2_x1
Xdelay1 vpwr vpwr clk ydelay1 vpwr 0 0 dom_and2_x1
Cpulseab1 ypulseab1 0 2f
Cpulseb1 ypulseb1 0 2f
Cpulsea1 ypulsea1 0 2f
Cdelay1 ydelay1 0 2f

* X2
Xrise2 arise brise clk yrise2 vpwr 0 0 dom_and2_x2
Xlate2 alate brise clk ylate2 vpwr 0 0 dom_and2_x2
Xset2 aset bset clk yset2 vpwr 0 0 dom_and2_x2
Xcontention2 vpwr vpwr clk ycontention2 vpwr vgndhigh 0 dom_and2_x2
Crise2 yrise2 0 4f
Clate2 ylate2 0 4f
Cset2 yset2 0 4f
Ccontention2 ycontention2 0 4f

Xpulseab2 pulse pulse clk ypulseab2 vpwr 0 0 dom_and2_x2
Xpulseb2 vpwr pulse clk ypulseb2 vpwr 0 0 dom_and2_x2
Xpulsea2 pulse vpwr clk ypulsea2 vpwr 0 0 dom_and2_x2
Xdelay2 vpwr vpwr clk ydelay2 vpwr 0 0 dom_and2_x2
Cpulseab2 ypulseab2 0 4f
Cpulseb2 ypulseb2 0 4f
Cpulsea2 ypulsea2 0 4f
Cdelay2 ydelay2 0 4f

* X4
Xrise4 arise brise clk yrise4 vpwr 0 0 dom_and2_x4
Xlate4 alate brise clk ylate4 vpwr 0 0 dom_and2_x4
Xset4 aset bset clk yset4 vpwr 0 0 dom_and2_x4
Xcontention4 vpwr vpwr clk ycontention4 vpwr vgndhigh 0 dom_and2_x4
Crise4 yrise4 0 8f
Clate4 ylate4 0 8f
Cset4 yset4 0 8f
Ccontention4 ycontention4 0 8f

Xpulseab4 pulse pulse clk ypulseab4 vpwr 0 0 dom_and2_x4
Xpulseb4 vpwr pulse clk ypulseb4 vpwr 0 0 dom_and2_x4
Xpulsea4 pulse vpwr clk ypulsea4 vpwr 0 0 dom_and2_x4
Xdelay4 vpwr vpwr clk ydelay4 vpwr 0 0 dom_and2_x4
Cpulseab4 ypulseab4 0 8f
Cpulseb4 ypulseb4 0 8f
Cpulsea4 ypulsea4 0 8f
Cdelay4 ydelay4 0 8f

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
reset
option temp = $temperature

* DEVICE CAPACITANCES OF XRISE1
* Device numbers follow the x1 extraction, where x0 and x5 are the output inverter, x1 is B,
* x2 is A, x3 is the precharge pfet and x4 is the keeper.
set devices = ( m.xrise1.x0.msky130_fd_pr__pfet_01v8 m.xrise1.x1.msky130_fd_pr__nfet_01v8_lvt m.xrise1.x2.msky130_fd_pr__nfet_01v8_lvt m.xrise1.x3.msky130_fd_pr__pfet_01v8 m.xrise1.x4.msky130_fd_pr__pfet_01v8 m.xrise1.x5.msky130_fd_pr__nfet_01v8 )
set quantities = ( capbd capbs cgg cgso cgdo cdd css vth )
save all
foreach device $devices
  foreach quantity $quantities
    save @{$device}[{$quantity}]
  end
end

tran 1p 8.2n 0 2p

* SHARING
* Droop is the lowest point of the dynamic node over the second evaluate phase.
foreach drive 1 2 4
  foreach sequence rise late set
    meas tran low min v(x{$sequence}{$drive}.dynamic) from=6n to=8n
    let droop = 100*($vdd - low)/$vdd
    echo "sharing $corner x$drive $sequence droop_pct = $&droop"
  end
end

* CONTENTION
* A delay past the evaluate phase, or none, is printed as -1.
foreach drive 1 2 4
  let delay = -1
  let node_fall = -1
  meas tran delay trig v(clk) val=$vdd/2 rise=1 targ v(ycontention{$drive}) val=0.9*$vdd rise=1
  meas tran node_fall trig v(clk) val=$vdd/2 rise=1 targ v(xcontention{$drive}.dynamic) val=$vdd/2 fall=1
  meas tran node_low min v(xcontention{$drive}.dynamic) from=2n to=4n
  let delay_ns = (delay gt 0) and (delay lt 2e-9) ? delay*1e9 : -1
  let node_fall_ns = (node_fall gt 0) and (node_fall lt 2e-9) ? node_fall*1e9 : -1
  echo "contention $corner x$drive delay_ns = $&delay_ns node_fall_ns = $&node_fall_ns node_low = $&node_low"
end

* GLITCH
* A state is named by the inputs that pulse. An input that does not pulse is held at VPWR.
foreach drive 1 2 4
  foreach state ab b a
    meas tran low min v(xpulse{$state}{$drive}.dynamic) from=2n to=4n
    let droop = 100*($vdd - low)/$vdd
    echo "glitch $corner x$drive $state droop_pct = $&droop"
  end
end

* DELAY
foreach drive 1 2 4
  let output_rise = -1
  meas tran output_rise trig v(clk) val=$vdd/2 rise=1 targ v(ydelay{$drive}) val=$vdd/2 rise=1
  let delay_ps = (output_rise gt 0) and (output_rise lt 2e-9) ? output_rise*1e12 : -1
  echo "clk_to_y $corner x$drive delay_ps = $&delay_ps"
end

* HAND CHECK INPUTS
meas tran low_at min_at v(xrise1.dynamic) from=6n to=8n
meas tran dynamic_start find v(xrise1.dynamic) at=6.1n
meas tran stack_start find v(xrise1.stack) at=6.1n
meas tran dynamic_low find v(xrise1.dynamic) at=low_at
meas tran stack_low find v(xrise1.stack) at=low_at
echo "hand $corner start dynamic $&dynamic_start stack $&stack_start low at $&low_at dynamic $&dynamic_low stack $&stack_low"
foreach device $devices
  foreach quantity $quantities
    meas tran before find @{$device}[{$quantity}] at=6.09n
    meas tran after find @{$device}[{$quantity}] at=low_at
    echo "hand $corner $device $quantity $&before $&after"
  end
end
.endc

.end
