* ac_low  transimpedance against frequency, low range, bootstrap on
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n={vdd} boot_dis_n={vdd}
.include $ROOT/benches/ac.spice
.end
