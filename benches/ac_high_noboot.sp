* ac_high_noboot  transimpedance against frequency, high range, bootstrap held
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

.param range_n=0 boot_dis_n=0

.control
set gate_probe
.endc

.include $ROOT/benches/ac.spice
.end
