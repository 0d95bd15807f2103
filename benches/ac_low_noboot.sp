* ac_low_noboot  transimpedance against frequency, low range, bootstrap held
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n={vdd} boot_dis_n=0
.include $ROOT/benches/ac.spice
.end
