* linearity  low-range switch and incremental transimpedance over the photocurrent
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 {vdd}
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1 reltol=1e-6 vntol=1e-9
save v(out) v(pdk) v(xtb.xdut.xfeedback.br)

* low range, 0 to 36 uA (full scale is 30 uA, 75 mV at 2.5 kOhm)
dc vlight 0 36 0.25
let tz_inc_kohm = deriv(v(out))/1u/1k
let switch_share = (v(xtb.xdut.xfeedback.br) - v(out))/(v(pdk) - v(out))
meas dc out_dark   find v(out) at=0
meas dc tz_low_1ua find tz_inc_kohm at=1
meas dc tz_low_fs  find tz_inc_kohm at=29
let out_rise = v(out) - out_dark
meas dc tz_low_75mv find tz_inc_kohm when out_rise=0.075
meas dc share_75mv  find switch_share when out_rise=0.075
let low_spread_pct   = (tz_low_fs/tz_low_1ua - 1)*100
let switch_share_pct = share_75mv*100
print tz_low_1ua tz_low_fs low_spread_pct tz_low_75mv switch_share_pct
.endc
.end
