* thd_high  4 MHz, 6 uA peak-to-peak on a 3 uA mean, high range
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 sin(3 3 4meg)
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(v.xtb.xpd.vph)

* the last 8 periods are read, after 2 us of settling
tran 0.1n 4u 0 0.1n
let i_light = i(v.xtb.xpd.vph)
wrdata tone.txt v(out) i_light
.endc
.end
