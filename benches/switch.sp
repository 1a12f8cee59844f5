* switch bench: sw_trimode and sw_ulp, each behind the adder's twelve x1 leaf cells on its own ground pin model, wake and clock

* WAKE SEQUENCE
* The operating point is the sleep state, so the wake starts after a short
* quiet time. A start 8 ns later gave the same figures to six digits.
.param t_wait = 2n            ; WAIT_N and WAIT1_N fall
.param wait_delay = 2n        ; WAIT1_N to WAIT2_N
.param t_sleep = 7n           ; SLEEP_N and every WAIT pin rise
.param control_edge = 1n      ; SLEEP_N and WAIT edges
.param bypass_delay = 40n     ; SLEEP_N to BYPASS
.param bypass_edge = 4n
.param t_wait2 = {t_wait + wait_delay}
.param t_bypass = {t_sleep + bypass_delay}
.param period = 4n
.param cycles = 8
.param t_clock = {period * (floor((t_bypass + bypass_edge) / period) + 2)}
.param t_stop = {t_clock + cycles * period}
.param cload = 5f
.param max_step = 10p
.csparam max_step = {max_step}
.csparam t_wait = {t_wait}
.csparam t_wait2 = {t_wait2}
.csparam t_sleep = {t_sleep}
.csparam t_bypass = {t_bypass}
.csparam t_clock = {t_clock}
.csparam t_stop = {t_stop}

* Sleep currents are a few picoamperes at tt, and the default gmin of 1e-12
* across every floating junction carries more than that, so it is lowered.
.option gmin=1e-15

* LEAF CELLS
* Every dom_maj3 has A, B and C high and every dom_xor3_dr has A, B_N and C_N
* high, so Y of each cell evaluates on each cycle. Each output stands for the
* next bit's carry inputs or a restore_x1 input, with its wire, and its load's
* other plate is on VNB, where the receiving devices' bodies and the wires'
* substrate lie.
.subckt leaf_cells vpwr vgnd vnb clk high
Xcarry0 high high high clk carry0 vpwr vgnd vnb dom_maj3_x1
Xcarry_n0 high high high clk carry_n0 vpwr vgnd vnb dom_maj3_x1
Xsum0 high 0 0 high 0 high clk sum0 sum_n0 vpwr vgnd vnb dom_xor3_dr_x1
Xcarry1 high high high clk carry1 vpwr vgnd vnb dom_maj3_x1
Xcarry_n1 high high high clk carry_n1 vpwr vgnd vnb dom_maj3_x1
Xsum1 high 0 0 high 0 high clk sum1 sum_n1 vpwr vgnd vnb dom_xor3_dr_x1
Xcarry2 high high high clk carry2 vpwr vgnd vnb dom_maj3_x1
Xcarry_n2 high high high clk carry_n2 vpwr vgnd vnb dom_maj3_x1
Xsum2 high 0 0 high 0 high clk sum2 sum_n2 vpwr vgnd vnb dom_xor3_dr_x1
Xcarry3 high high high clk carry3 vpwr vgnd vnb dom_maj3_x1
Xcarry_n3 high high high clk carry_n3 vpwr vgnd vnb dom_maj3_x1
Xsum3 high 0 0 high 0 high clk sum3 sum_n3 vpwr vgnd vnb dom_xor3_dr_x1
Ccarry0 carry0 vnb {cload}
Ccarry_n0 carry_n0 vnb {cload}
Csum0 sum0 vnb {cload}
Csum_n0 sum_n0 vnb {cload}
Ccarry1 carry1 vnb {cload}
Ccarry_n1 carry_n1 vnb {cload}
Csum1 sum1 vnb {cload}
Csum_n1 sum_n1 vnb {cload}
Ccarry2 carry2 vnb {cload}
Ccarry_n2 carry_n2 vnb {cload}
Csum2 sum2 vnb {cload}
Csum_n2 sum_n2 vnb {cload}
Ccarry3 carry3 vnb {cload}
Ccarry_n3 carry_n3 vnb {cload}
Csum3 sum3 vnb {cload}
Csum_n3 sum_n3 vnb {cload}
.ends

* GROUND PIN
.subckt ground_pin chip_ground
Rpin chip_ground pin 0.5
Lpin pin 0 10n
Cpin chip_ground 0 2p
.ends

* SHARED CONTROLS
Vhigh high 0 {vdd}
Vsleep sleep_n 0 pwl(0 0 {t_sleep} 0 {t_sleep + control_edge} {vdd})
Vbypass bypass 0 pwl(0 0 {t_bypass} 0 {t_bypass + bypass_edge} {vdd})
Vclock clk 0 pulse(0 {vdd} {t_clock} 50p 50p {period / 2 - 50p} {period})

* SW_TRIMODE
* Each switch has its own chip ground on its own pin model, so neither sees
* the other's bounce, and its own reference set on the true ground with CLK
* held low for the leakage ratio. VPWR is ideal.
Vpwr_gated_trimode vpwr_gated_trimode 0 {vdd}
Vpwr_ungated_trimode vpwr_ungated_trimode 0 {vdd}
Vwait_trimode wait_trimode 0 pwl(0 {vdd} {t_wait} {vdd} {t_wait + control_edge} 0
+ {t_sleep} 0 {t_sleep + control_edge} {vdd})
Xpin_trimode ground_trimode ground_pin
Xswitch_trimode vgnd_v_trimode ground_trimode vpwr_gated_trimode vpwr_gated_trimode sleep_n wait_trimode bypass sw_trimode_m15
Xgated_trimode vpwr_gated_trimode vgnd_v_trimode ground_trimode clk high leaf_cells
Xungated_trimode vpwr_ungated_trimode ground_trimode ground_trimode 0 high leaf_cells

* SW_ULP
Vpwr_gated_ulp vpwr_gated_ulp 0 {vdd}
Vpwr_ungated_ulp vpwr_ungated_ulp 0 {vdd}
Vwait1_ulp wait1_ulp 0 pwl(0 {vdd} {t_wait} {vdd} {t_wait + control_edge} 0
+ {t_sleep} 0 {t_sleep + control_edge} {vdd})
Vwait2_ulp wait2_ulp 0 pwl(0 {vdd} {t_wait2} {vdd} {t_wait2 + control_edge} 0
+ {t_sleep} 0 {t_sleep + control_edge} {vdd})
Xpin_ulp ground_ulp ground_pin
Xswitch_ulp vgnd_v_ulp ground_ulp vpwr_gated_ulp vpwr_gated_ulp sleep_n wait1_ulp wait2_ulp bypass sw_ulp_m15
Xgated_ulp vpwr_gated_ulp vgnd_v_ulp ground_ulp clk high leaf_cells
Xungated_ulp vpwr_ungated_ulp ground_ulp ground_ulp 0 high leaf_cells

.control
set noaskquit
set num_threads=1
echo gmin "=" $gmin

* SLEEP CURRENT
op
foreach kind trimode ulp
  let gated = -i(vpwr_gated_$kind)
  let ungated = -i(vpwr_ungated_$kind)
  let leak_ratio_pct = 100 * gated / ungated
  let gated_na = 1e9 * gated
  let ungated_na = 1e9 * ungated
  echo "switch $kind"
  echo {$kind}_sleep_gated_na = $&gated_na
  echo {$kind}_sleep_ungated_na = $&ungated_na
  echo leak_ratio_pct = $&leak_ratio_pct
end

* WAKE AND CLOCK
tran $&max_step $&t_stop 0 $&max_step
let index = vector(length(time))
let clocked = time ge $&t_clock

* STEP BOUNCES
* Each step's window runs from its edge to the next step, and the BYPASS
* window ends at the first CLK edge.
let wait_window = (time ge $&t_wait) * (time lt $&t_sleep)
let wait1_window = (time ge $&t_wait) * (time lt $&t_wait2)
let wait2_window = (time ge $&t_wait2) * (time lt $&t_sleep)
let sleep_window = (time ge $&t_sleep) * (time lt $&t_bypass)
let bypass_window = (time ge $&t_bypass) * (time lt $&t_clock)

echo "switch trimode"
let trimode_bounce = 1000 * abs(v(ground_trimode))
let trimode_bounce_wait_mv = vecmax(trimode_bounce * wait_window)
let trimode_bounce_sleep_mv = vecmax(trimode_bounce * sleep_window)
let trimode_bounce_bypass_mv = vecmax(trimode_bounce * bypass_window)
echo trimode_bounce_wait_mv = $&trimode_bounce_wait_mv
echo trimode_bounce_sleep_mv = $&trimode_bounce_sleep_mv
echo trimode_bounce_bypass_mv = $&trimode_bounce_bypass_mv

echo "switch ulp"
let ulp_bounce = 1000 * abs(v(ground_ulp))
let ulp_bounce_wait1_mv = vecmax(ulp_bounce * wait1_window)
let ulp_bounce_wait2_mv = vecmax(ulp_bounce * wait2_window)
let ulp_bounce_sleep_mv = vecmax(ulp_bounce * sleep_window)
let ulp_bounce_bypass_mv = vecmax(ulp_bounce * bypass_window)
echo ulp_bounce_wait1_mv = $&ulp_bounce_wait1_mv
echo ulp_bounce_wait2_mv = $&ulp_bounce_wait2_mv
echo ulp_bounce_sleep_mv = $&ulp_bounce_sleep_mv
echo ulp_bounce_bypass_mv = $&ulp_bounce_bypass_mv

foreach kind trimode ulp
  echo "switch $kind"

  * VGND_V LEVELS
  * Levels are taken from VGND_V to the chip ground, where the cells' VNB
  * lies, because the pin model rings while the cells are clocked. The level
  * to the board ground is printed as well. Echo joins "name = value" into
  * "name=value" when the name holds "gnd", so those figures are echoed with
  * the equals sign quoted as a word of its own.
  let drop = v(vgnd_v_$kind) - v(ground_$kind)
  let active_vgnd_v = vecmax(drop * clocked)
  let active_vgnd_board_v = vecmax(v(vgnd_v_$kind) * clocked)
  echo active_vgnd_v "=" $&active_vgnd_v
  echo {$kind}_active_vgnd_board_v "=" $&active_vgnd_board_v

  * Diode level, the last sample before BYPASS starts to rise
  let before_bypass = vecmax(index * (time lt $&t_bypass))
  let diode_vgnd_v = drop[before_bypass]
  echo {$kind}_diode_vgnd_v "=" $&diode_vgnd_v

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
    echo {$kind}_wake_time_ns = $&wake_time_ns
  else
    echo {$kind}_wake_time_ns = unfinished
  end
end
.endc

.end
