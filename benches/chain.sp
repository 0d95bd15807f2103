* chain  whole front end under range_ctrl, photocurrent steps, range changes and overload
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}

* -----------------------------------------------------------------------------
* Range control
* -----------------------------------------------------------------------------
* range_ctrl runs in Icarus through d_cosim (make logic builds the vvp). Its
* range and boot_dis outputs drive kit inverters, whose outputs are the
* range_n and boot_dis_n inputs of the testbed's own pin inverters. The
* requests change 4.7 ns after a clock edge, at an arbitrary phase.

vclk   clk      0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vrst   rst      0 pwl(0 0 200n 0 200.1n {vdd})
vreq   req      0 pwl(0 {vdd} 3.9947u {vdd} 3.9948u 0 8.9947u 0 8.9948u {vdd})
vbreq  breq     0 0
rclk   clk      clk_in  50
rreq   req      req_in  50

.model to_logic   adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model range_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctrl_cosim.vvp"]

abridge_in  [clk_in rst req_in breq] [clk_d rst_d req_d breq_d] to_logic
acontrol    [clk_d rst_d req_d breq_d] [range_d boot_d ready_d] range_ctrl
abridge_out [range_d boot_d ready_d] [range_l boot_l ready] from_logic
xrange_n    rn range_l vdd 0 sg13g2_inv_1
xboot_n     bn boot_l  vdd 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Front end
* -----------------------------------------------------------------------------
* light: dark, 4 uA, range low at 4 us, 24 uA, 4 uA, range high at 9 us,
* 60 uA overload from 11 us to 12 us, dark

vlight light 0 pwl(0 0 2u 0 2.002u 4 6u 4 6.002u 24 8u 24 8.002u 4 11u 4 11.002u 60 12u 60 12.002u 0)

xtb    vdd light out ref pdk pda rn bn testbed diffusion=0.3

.control
option num_threads=1
save v(vdd) v(out) v(ref) v(pdk) v(pda) v(xtb.xdut.xfollower.g) v(xtb.range) v(ready)
tran 2n 17u

* levels, each read at least 1 us after its step
meas tran dark_v    find v(out) at=1.95u
meas tran high_v    find v(out) at=3.95u
meas tran low1_v    find v(out) at=5.95u
meas tran low2_v    find v(out) at=7.95u
meas tran low3_v    find v(out) at=8.95u
meas tran high2_v   find v(out) at=10.95u
meas tran dark_end  find v(out) at=16.9u
meas tran ref_v     find v(ref) at=1.95u

* range changes: RANGE pin edge, OUT within 0.2 mV of its new level, ready
let half = v(vdd)/2
meas tran to_low    when v(xtb.range)=half fall=1 from=3.9u
meas tran to_high   when v(xtb.range)=half rise=1 from=8.9u
let off_low  = abs(v(out) - low1_v)
let off_high = abs(v(out) - high2_v)
meas tran settled_low  when off_low=0.2m cross=last from=3.9u to=5.9u
meas tran settled_high when off_high=0.2m cross=last from=8.9u to=10.9u
* REF switches range with its replica loop, so OUT - REF is timed too
meas tran ref_low      find v(ref) at=5.95u
meas tran ref_high     find v(ref) at=10.95u
let diff_off_low  = abs(v(out) - v(ref) - low1_v + ref_low)
let diff_off_high = abs(v(out) - v(ref) - high2_v + ref_high)
meas tran diff_settled_low  when diff_off_low=0.2m cross=last from=3.9u to=5.9u
meas tran diff_settled_high when diff_off_high=0.2m cross=last from=8.9u to=10.9u
meas tran ready_low    when v(ready)=half rise=1 from=3.9u
meas tran ready_high   when v(ready)=half rise=1 from=8.9u
meas tran ready_drop   when v(ready)=half fall=1 from=3.9u

* overload and recovery
let reverse_v = v(pdk) - v(pda)
meas tran reverse_min min reverse_v from=11u to=17u
meas tran in_min      min v(pdk) from=11u to=17u
meas tran g_max       max v(xtb.xdut.xfollower.g) from=11u to=17u
let g_over = v(xtb.xdut.xfollower.g) - v(vdd)
meas tran g_over_max  max g_over from=11u to=17u
meas tran recovered   when v(out)=dark_end+5m fall=last

let dark_out_v            = dark_v
let tz_high_kohm          = (high_v - dark_v)/4u/1k
let tz_low_kohm           = (low2_v - low1_v)/20u/1k
let switch_settle_low_ns  = (settled_low - to_low)/1n
let switch_settle_high_ns = (settled_high - to_high)/1n
let diff_settle_low_ns    = (diff_settled_low - to_low)/1n
let diff_settle_high_ns   = (diff_settled_high - to_high)/1n
let ready_margin_low_ns   = (ready_low - max(settled_low, diff_settled_low))/1n
let ready_margin_high_ns  = (ready_high - max(settled_high, diff_settled_high))/1n
let ready_margin_ns       = min(ready_margin_low_ns, ready_margin_high_ns)
let ready_drop_ns         = (ready_drop - to_low)/1n
let overload_recovery_us  = (recovered - 12.002u)/1u
let lowest_reverse_bias_v = reverse_min
let lowest_in_v           = in_min
let highest_g_v           = g_max
let highest_g_over_vdd_v  = g_over_max
print tz_high_kohm tz_low_kohm overload_recovery_us lowest_reverse_bias_v lowest_in_v highest_g_v
print dark_out_v ref_v
print highest_g_over_vdd_v switch_settle_low_ns switch_settle_high_ns ready_margin_ns ready_drop_ns
print diff_settle_low_ns diff_settle_high_ns
.endc
.end
