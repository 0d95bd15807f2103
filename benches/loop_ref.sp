* loop_ref  loop gain of the replica loop that drives REF, high range
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n=0
xtb vdd light out ref pdk pda pdk ret fwd rn bn testbed_open
.include $ROOT/benches/loop.spice
.end
