* switch bench: sw_trimode behind the adder's twelve x1 leaf cells, ground pin model, wake and clock

* WAKE SEQUENCE
.param t_wait = 10n           ; WAIT_N falls
.param t_sleep = 15n          ; SLEEP_N and WAIT_N rise
.param control_edge = 1n      ; SLEEP_N and WAIT_N edges
.param bypass_delay = 40n     ; SLEEP_N to BYPASS
.param bypass_edge = 4n
.param t_bypass = {t_sleep + bypass_delay}
.param period = 4n
.param cycles = 8
.param t_clock = {period * (floor((t_bypass + bypass_edge) / period) + 2)}
.param t_stop = {t_clock + cycles * period}
.param cload = 5f
.csparam t_wait = {t_wait}
.csparam t_sleep = {t_sleep}
.csparam t_bypass = {t_bypass}
.csparam t_clock = {t_clock}
.csparam t_stop = {t_stop}

* SUPPLIES AND GROUND PIN
* VPWR is ideal. The chip ground (chip_ground) reaches the board ground through
* the pin model, and carries the switch's VGND and every cell's VNB.
Vpwr_gated vpwr_gated 0 {vdd}
Vpwr_ungated vpwr_ungated 0 {vdd}
Vhigh high 0 {vdd}
Rpin chip_ground pin 0.5
Lpin pin 0 10n
Cpin chip_ground 0 2p

* CONTROLS
Vsleep sleep_n 0 pwl(0 0 {t_sleep} 0 {t_sleep + control_edge} {vdd})
Vwait wait_n 0 pwl(0 {vdd} {t_wait} {vdd} {t_wait + control_edge} 0
+ {t_sleep} 0 {t_sleep + control_edge} {vdd})
Vbypass bypass 0 pwl(0 0 {t_bypass} 0 {t_bypass + bypass_edge} {vdd})
Vclock clk 0 pulse(0 {vdd} {t_clock} 50p 50p {period / 2 - 50p} {period})

* SWITCH
Xswitch vgnd_v chip_ground vpwr_gated vpwr_gated sleep_n wait_n bypass sw_trimode_m15

* GATED CELLS
* Every dom_maj3 has A, B and C high and every dom_xor3_dr has A, B_N and C_N
* high, so Y of each cell evaluates on each cycle.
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

* UNGATED CELLS
* The reference for the leakage ratio, with CLK held low throughout
Xungated_carry0 high high high 0 ungated_carry0 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_carry_n0 high high high 0 ungated_carry_n0 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_sum0 high 0 0 high 0 high 0 ungated_sum0 ungated_sum_n0 vpwr_ungated chip_ground chip_ground dom_xor3_dr_x1
Xungated_carry1 high high high 0 ungated_carry1 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_carry_n1 high high high 0 ungated_carry_n1 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_sum1 high 0 0 high 0 high 0 ungated_sum1 ungated_sum_n1 vpwr_ungated chip_ground chip_ground dom_xor3_dr_x1
Xungated_carry2 high high high 0 ungated_carry2 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_carry_n2 high high high 0 ungated_carry_n2 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_sum2 high 0 0 high 0 high 0 ungated_sum2 ungated_sum_n2 vpwr_ungated chip_ground chip_ground dom_xor3_dr_x1
Xungated_carry3 high high high 0 ungated_carry3 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_carry_n3 high high high 0 ungated_carry_n3 vpwr_ungated chip_ground chip_ground dom_maj3_x1
Xungated_sum3 high 0 0 high 0 high 0 ungated_sum3 ungated_sum_n3 vpwr_ungated chip_ground chip_ground dom_xor3_dr_x1

Cungated_carry0 ungated_carry0 chip_ground {cload}
Cungated_carry_n0 ungated_carry_n0 chip_ground {cload}
Cungated_sum0 ungated_sum0 chip_ground {cload}
Cungated_sum_n0 ungated_sum_n0 chip_ground {cload}
Cungated_carry1 ungated_carry1 chip_ground {cload}
Cungated_carry_n1 ungated_carry_n1 chip_ground {cload}
Cungated_sum1 ungated_sum1 chip_ground {cload}
Cungated_sum_n1 ungated_sum_n1 chip_ground {cload}
Cungated_carry2 ungated_carry2 chip_ground {cload}
Cungated_carry_n2 ungated_carry_n2 chip_ground {cload}
Cungated_sum2 ungated_sum2 chip_ground {cload}
Cungated_sum_n2 ungated_sum_n2 chip_ground {cload}
Cungated_carry3 ungated_carry3 chip_ground {cload}
Cungated_carry_n3 ungated_carry_n3 chip_ground {cload}
Cungated_sum3 ungated_sum3 chip_ground {cload}
Cungated_sum_n3 ungated_sum_n3 chip_ground {cload}

.control
set noaskquit
set num_threads=1

* SLEEP CURRENT
op
let sleep_gated = -i(vpwr_gated)
let sleep_ungated = -i(vpwr_ungated)
let leak_ratio_pct = 100 * sleep_gated / sleep_ungated
let sleep_gated_na = 1e9 * sleep_gated
let sleep_ungated_na = 1e9 * sleep_ungated
echo "sleep_gated_na = $&sleep_gated_na"
echo "sleep_ungated_na = $&sleep_ungated_na"
echo "leak_ratio_pct = $&leak_ratio_pct"

* WAKE AND CLOCK
tran 10p $&t_stop 0 10p
let ground = v(chip_ground)
let step_wait = (time ge $&t_wait) * (time lt $&t_sleep)
let step_sleep = (time ge $&t_sleep) * (time lt $&t_bypass)
let step_bypass = (time ge $&t_bypass) * (time lt $&t_clock)
let clocked = time ge $&t_clock
let bounce_wait_mv = 1000 * vecmax(abs(ground) * step_wait)
let bounce_sleep_mv = 1000 * vecmax(abs(ground) * step_sleep)
let bounce_bypass_mv = 1000 * vecmax(abs(ground) * step_bypass)
echo "bounce_wait_mv = $&bounce_wait_mv"
echo "bounce_sleep_mv = $&bounce_sleep_mv"
echo "bounce_bypass_mv = $&bounce_bypass_mv"

* VGND_V LEVELS
* Levels are taken from VGND_V to the chip ground, where the cells' VNB lies,
* because the pin model rings while the cells are clocked. The level to the
* board ground is printed as well. Echo joins "name = value" into
* "name=value" when the name holds "gnd", so those figures are echoed with the
* equals sign quoted as a word of its own.
let drop = v(vgnd_v) - ground
let active_vgnd_v = vecmax(drop * clocked)
let active_vgnd_board_v = vecmax(v(vgnd_v) * clocked)
echo active_vgnd_v "=" $&active_vgnd_v
echo active_vgnd_board_v "=" $&active_vgnd_board_v

* Diode level, the last sample before BYPASS starts to rise
let index = vector(length(time))
let before_bypass = vecmax(index * (time lt $&t_bypass))
let diode_vgnd_v = drop[before_bypass]
echo diode_vgnd_v "=" $&diode_vgnd_v

* WAKE TIME
* The active level is VGND_V with BYPASS high and CLK still low, at the last
* sample before the first CLK edge. The wake is over when VGND_V last falls
* through the active level plus a tenth of its step from SLEEP_N rising,
* interpolated between samples.
let before_clock = vecmax(index * (time lt $&t_clock))
let before_sleep = vecmax(index * (time lt $&t_sleep))
let active_level = drop[before_clock]
let start_level = drop[before_sleep]
let threshold = active_level + 0.1 * (start_level - active_level)
let above = (drop gt threshold) * (time ge $&t_sleep) * (time lt $&t_clock)
let last_above = vecmax(index * above)
let next = last_above + 1
let t_cross = time[last_above] + (time[next] - time[last_above]) * (drop[last_above] - threshold) / (drop[last_above] - drop[next])
let wake_time_ns = 1e9 * (t_cross - $&t_sleep)
let finished = (last_above lt before_clock) * (start_level gt active_level)
if finished
  echo "wake_time_ns = $&wake_time_ns"
else
  echo "wake_time_ns = unfinished"
end
.endc

.end
