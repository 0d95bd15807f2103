* linearity  incremental transimpedance over the photocurrent, both ranges
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1 reltol=1e-6 vntol=1e-9
save v(vdd) v(out) v(pdk) v(xtb.xdut.xfeedback.br)

* high range, 0 to 6 uA (full scale, 150 mV at 25 kOhm)
dc vlight 0 6 0.05
let tz_inc_kohm = deriv(v(out))/1u/1k
meas dc tz_high_min min tz_inc_kohm from=0.2 to=5.8
meas dc tz_high_max max tz_inc_kohm from=0.2 to=5.8
let high_spread_pct = (tz_high_max/tz_high_min - 1)*100
let supply = v(vdd)[0]

* low range, 0 to 30 uA (full scale, 75 mV at 2.5 kOhm)
alter vrange dc = $&supply
dc vlight 0 30 0.25
let tz_inc_kohm = deriv(v(out))/1u/1k
let switch_share = (v(xtb.xdut.xfeedback.br) - v(out))/(v(pdk) - v(out))
meas dc tz_low_min    min tz_inc_kohm from=1 to=29
meas dc tz_low_max    max tz_inc_kohm from=1 to=29
meas dc tz_low_1ua    find tz_inc_kohm at=1
meas dc tz_low_29ua   find tz_inc_kohm at=29
meas dc share_fs      find switch_share at=29
let low_spread_pct   = (tz_low_max/tz_low_min - 1)*100
let switch_share_pct = share_fs*100

let high_spread_pct = dc1.high_spread_pct
print high_spread_pct low_spread_pct tz_low_1ua tz_low_29ua switch_share_pct
.endc
.end
