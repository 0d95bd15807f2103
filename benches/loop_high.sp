* loop_high  loop gain of the high range at the amplifier input
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n=0
xtb vdd light out ref ret pda fwd rd rd rn bn testbed_open
.include $ROOT/benches/loop.spice
.end
