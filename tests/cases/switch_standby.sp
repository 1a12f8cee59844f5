* sw_trimode sleep current, from the operating point and from a long transient

* Only the DC current is compared, so the chip ground is tied to the board
* ground through the pin resistance alone. With the 10 nH and 2 pF in place the
* integrator follows their ringing at nanosecond steps for the whole transient.
Vpwr_gated vpwr_gated 0 {vdd}
Vhigh high 0 {vdd}
Rpin chip_ground 0 0.5

* CONTROLS
Vsleep sleep_n 0 0
Vwait wait_n 0 {vdd}
Vbypass bypass 0 0
Vclock clk 0 0

* SWITCH
Xswitch vgnd_v chip_ground vpwr_gated vpwr_gated sleep_n wait_n bypass SWITCH_CELL

.param cload = 5f

* GATED CELLS
* Inputs as in the switch bench (every dom_maj3 with A, B and C high, every
* dom_xor3_dr with A, B_N and C_N high), with CLK held low here.
Xgated_carry0 high high high clk gated_carry0 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_carry_n0 high high high clk gated_carry_n0 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_sum0 high 0 0 high 0 high clk gated_sum0 gated_sum_n0 vpwr_gated vgnd_v chip_ground dom_xor3_dr_x1
Xgated_carry1 high high high clk gated_carry1 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_carry_n1 high high high clk gated_carry_n1 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_sum1 high 0 0 high 0 high clk gated_sum1 gated_sum_n1 vpwr_gated vgnd_v chip_ground dom_xor3_dr_x1
Xgated_carry2 high high high clk gated_carry2 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_carry_n2 high high high clk gated_carry_n2 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_sum2 high 0 0 high 0 high clk gated_sum2 gated_sum_n2 vpwr_gated vgnd_v chip_ground dom_xor3_dr_x1
Xgated_carry3 high high high clk gated_carry3 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_carry_n3 high high high clk gated_carry_n3 vpwr_gated vgnd_v chip_ground dom_maj3_x1
Xgated_sum3 high 0 0 high 0 high clk gated_sum3 gated_sum_n3 vpwr_gated vgnd_v chip_ground dom_xor3_dr_x1

* Each output stands for the next bit's carry inputs or a restore_x1 input,
* with its wire. The other plate is on the chip ground, where the receiving
* devices' bodies and the wires' substrate lie.
Cgated_carry0 gated_carry0 chip_ground {cload}
Cgated_carry_n0 gated_carry_n0 chip_ground {cload}
Cgated_sum0 gated_sum0 chip_ground {cload}
Cgated_sum_n0 gated_sum_n0 chip_ground {cload}
Cgated_carry1 gated_carry1 chip_ground {cload}
Cgated_carry_n1 gated_carry_n1 chip_ground {cload}
Cgated_sum1 gated_sum1 chip_ground {cload}
Cgated_sum_n1 gated_sum_n1 chip_ground {cload}
Cgated_carry2 gated_carry2 chip_ground {cload}
Cgated_carry_n2 gated_carry_n2 chip_ground {cload}
Cgated_sum2 gated_sum2 chip_ground {cload}
Cgated_sum_n2 gated_sum_n2 chip_ground {cload}
Cgated_carry3 gated_carry3 chip_ground {cload}
Cgated_carry_n3 gated_carry_n3 chip_ground {cload}
Cgated_sum3 gated_sum3 chip_ground {cload}
Cgated_sum_n3 gated_sum_n3 chip_ground {cload}

* VGND_V starts well below the level it floats to in sleep
.ic v(vgnd_v) = 1.1

* The sleep current is a few picoamperes at tt, under what the default gmin
* would carry across the floating junctions
.option gmin=1e-15

.control
set noaskquit
set num_threads=1
op
let op_current_na = -1e9 * i(vpwr_gated)
let op_vgnd_v = v(vgnd_v)
echo "op_current_na = $&op_current_na"
echo op_vgnd_v "=" $&op_vgnd_v
tran 10u 200m 0 2m
let count = length(time)
let last = count - 1
let end_current_na = -1e9 * i(vpwr_gated)[last]
let start_vgnd_v = v(vgnd_v)[0]
let end_vgnd_v = v(vgnd_v)[last]
echo "end_current_na = $&end_current_na"
echo start_vgnd_v "=" $&start_vgnd_v
echo end_vgnd_v "=" $&end_vgnd_v
.endc

.end
