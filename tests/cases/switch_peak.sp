* SLEEP_N step of the switch bench with fast control edges, for the first bounce peak

.param t_wait = 10n
.param t_sleep = 15n
.param control_edge = 100p
.param t_stop = 18n
.csparam t_stop = {t_stop}

* SUPPLIES AND GROUND PIN
Vpwr_gated vpwr_gated 0 {vdd}
Vhigh high 0 {vdd}
Rpin chip_ground pin 0.5
Lpin pin 0 10n
Cpin chip_ground 0 2p

* CONTROLS
Vsleep sleep_n 0 pwl(0 0 {t_sleep} 0 {t_sleep + control_edge} {vdd})
Vwait wait_n 0 pwl(0 {vdd} {t_wait} {vdd} {t_wait + control_edge} 0
+ {t_sleep} 0 {t_sleep + control_edge} {vdd})
Vbypass bypass 0 0
Vclock clk 0 0

* SWITCH
* The meters give the current from VGND_V into the switch (top) and from the
* switch into the chip ground (bottom).
Vmeter_top vgnd_v switch_top 0
Vmeter_bottom switch_bottom chip_ground 0
Xswitch switch_top switch_bottom vpwr_gated vpwr_gated sleep_n wait_n bypass SWITCH_CELL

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

.control
set noaskquit
set num_threads=1
tran 5p $&t_stop 0 5p
wrdata peak.txt v(chip_ground) i(vmeter_bottom) i(lpin) i(vmeter_top)
.endc

.end
