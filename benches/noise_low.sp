* noise_low  output noise of the low range over its transimpedance
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 {vdd}
vboot  bn    0 {vdd}
vlight light 0 dc 0 ac 1
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames

* midband transimpedance at 100 kHz
ac lin 1 100k 100k
let tz_ohm = abs(v(out))/1u

* output noise from 1 kHz to 60 MHz
noise v(out) vlight dec 50 1k 60meg
setplot noise1
wrdata density.txt inoise_spectrum
setplot noise2
let out_rms_uv = onoise_total*1e6
let in_rms_na  = onoise_total/ac1.tz_ohm*1e9
let tz_kohm    = ac1.tz_ohm/1k
print in_rms_na out_rms_uv tz_kohm
.endc
.end
