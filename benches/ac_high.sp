* ac_high  transimpedance against frequency, high range, bootstrap on
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n=0 boot_dis_n={vdd}
.include $ROOT/benches/ac.spice
.end
