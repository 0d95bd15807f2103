* loop_ref  loop gain of the replica amplifier that drives REF
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n=0
xtb vdd light out ret pdk pda pdk fwd rn bn testbed_open
.include $ROOT/benches/loop.spice
.end
