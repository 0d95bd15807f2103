* ac_run  ac set-up of ac_high and ac_low on transistors or on the model
.include $SIGNOFF_HEADER
.include $STDCELLS
.include $FRONTEND
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice
.include $ROOT/benches/ac.spice
.end
