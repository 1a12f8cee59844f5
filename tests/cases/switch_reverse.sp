* sw_ulp in sleep behind the adder's twelve x1 leaf cells, for the reverse current of its ULP diode

Vpwr_gated vpwr_gated 0 {vdd}
Vhigh high 0 {vdd}
Vclock clk 0 0

* SWITCH
* SLEEP_N and BYPASS low, both WAIT pins high
Xswitch vgnd_v 0 vpwr_gated vpwr_gated 0 vpwr_gated vpwr_gated 0 SWITCH_CELL

.param cload = 5f

* GATED CELLS
* Inputs as in the switch bench (every dom_maj3 with A, B and C high, every
* dom_xor3_dr with A, B_N and C_N high), with CLK held low here.
Xgated_carry0 high high high clk gated_carry0 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_carry_n0 high high high clk gated_carry_n0 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_sum0 high 0 0 high 0 high clk gated_sum0 gated_sum_n0 vpwr_gated vgnd_v 0 dom_xor3_dr_x1
Xgated_carry1 high high high clk gated_carry1 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_carry_n1 high high high clk gated_carry_n1 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_sum1 high 0 0 high 0 high clk gated_sum1 gated_sum_n1 vpwr_gated vgnd_v 0 dom_xor3_dr_x1
Xgated_carry2 high high high clk gated_carry2 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_carry_n2 high high high clk gated_carry_n2 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_sum2 high 0 0 high 0 high clk gated_sum2 gated_sum_n2 vpwr_gated vgnd_v 0 dom_xor3_dr_x1
Xgated_carry3 high high high clk gated_carry3 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_carry_n3 high high high clk gated_carry_n3 vpwr_gated vgnd_v 0 dom_maj3_x1
Xgated_sum3 high 0 0 high 0 high clk gated_sum3 gated_sum_n3 vpwr_gated vgnd_v 0 dom_xor3_dr_x1

* Each output stands for the next bit's carry inputs or a restore_x1 input,
* with its wire. The other plate is on the ground, where the receiving
* devices' bodies and the wires' substrate lie.
Cgated_carry0 gated_carry0 0 {cload}
Cgated_carry_n0 gated_carry_n0 0 {cload}
Cgated_sum0 gated_sum0 0 {cload}
Cgated_sum_n0 gated_sum_n0 0 {cload}
Cgated_carry1 gated_carry1 0 {cload}
Cgated_carry_n1 gated_carry_n1 0 {cload}
Cgated_sum1 gated_sum1 0 {cload}
Cgated_sum_n1 gated_sum_n1 0 {cload}
Cgated_carry2 gated_carry2 0 {cload}
Cgated_carry_n2 gated_carry_n2 0 {cload}
Cgated_sum2 gated_sum2 0 {cload}
Cgated_sum_n2 gated_sum_n2 0 {cload}
Cgated_carry3 gated_carry3 0 {cload}
Cgated_carry_n3 gated_carry_n3 0 {cload}
Cgated_sum3 gated_sum3 0 {cload}
Cgated_sum_n3 gated_sum_n3 0 {cload}

.option gmin=1e-15

.control
set noaskquit
set num_threads=1
op
let vmid = v(xswitch.vmid)
let mid = v(xswitch.mid)
let diode_pa = 1e12 * abs(DIODE_CURRENT)
echo sleep_vmid_v "=" $&vmid
echo sleep_mid_v "=" $&mid
echo diode_pa = $&diode_pa
.endc

.end
