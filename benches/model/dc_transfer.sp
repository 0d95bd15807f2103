* dc_transfer  photocurrent to OUT on the whole front end, one range
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 {range_n}
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1 reltol=1e-6 vntol=1e-9
set wr_singlescale
set wr_vecnames
save v(light) v(out) v(ref) v(pdk) v(pda) i(vdd)

* light in uA, from dark until OUT stops at its ceiling
dc vlight 0 $SWEEP_UA $LIGHT_STEP_UA
let iph = v(light)*1e-6
let idd = -i(vdd)
wrdata dc.txt v(out) v(ref) v(pdk) v(pda) iph idd
.endc
.end
