* thd_run  sine photocurrent on transistors or on the model
.include $SIGNOFF_HEADER
.include $STDCELLS
.include $FRONTEND
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 {range_n}
vboot  bn    0 {vdd}
vlight light 0 sin($MEAN_UA $AMPLITUDE_UA $FREQUENCY)
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(v.xtb.xpd.vph)
tran $STEP $STOP 0 $STEP
let i_light = i(v.xtb.xpd.vph)
wrdata tone.txt v(out) i_light
.endc
.end
