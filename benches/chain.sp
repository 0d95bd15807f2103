* chain  whole front end, photocurrent steps, range changes and overload
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vboot  bn    0 {vdd}

* range: high, low from 4 us, high again from 8 us
vrange rn    0 pwl(0 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0)

* light: dark, 4 uA, range change, 24 uA, 60 uA overload, dark
vlight light 0 pwl(0 0 2u 0 2.002u 4 6u 4 6.002u 24 8u 24 8.002u 60 9u 60 9.002u 0)

xtb    vdd light out ref pdk pda rn bn testbed diffusion=0.3

.control
option num_threads=1
save v(vdd) v(out) v(ref) v(pdk) v(pda) v(xtb.xdut.xfollower.g)
tran 2n 14u

* levels, each read at least 1 us after its step
meas tran dark_v    find v(out) at=1.95u
meas tran high_v    find v(out) at=3.95u
meas tran low1_v    find v(out) at=5.95u
meas tran low2_v    find v(out) at=7.95u
meas tran dark_end  find v(out) at=13.9u

* overload and recovery
let reverse_v = v(pdk) - v(pda)
meas tran reverse_min min reverse_v from=8u to=14u
meas tran in_min      min v(pdk) from=8u to=14u
meas tran g_max       max v(xtb.xdut.xfollower.g) from=8u to=14u
let g_over = v(xtb.xdut.xfollower.g) - v(vdd)
meas tran g_over_max  max g_over from=8u to=14u
meas tran recovered   when v(out)=dark_end+5m fall=last

let tz_high_kohm          = (high_v - dark_v)/4u/1k
let tz_low_kohm           = (low2_v - low1_v)/20u/1k
let overload_recovery_us  = (recovered - 9.002u)/1u
let lowest_reverse_bias_v = reverse_min
let lowest_in_v           = in_min
let highest_g_v           = g_max
let highest_g_over_vdd_v  = g_over_max
print tz_high_kohm tz_low_kohm overload_recovery_us lowest_reverse_bias_v lowest_in_v highest_g_v
print highest_g_over_vdd_v
.endc
.end
