* loop_ref_low  loop gain of the replica loop that drives REF, low range
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n={vdd}
xtb vdd light out ref pdk pda pdk ret fwd rn bn testbed_open
.include $ROOT/benches/loop.spice
.end
