* amplifier_open  amplifier gain with its feedback network and ADC load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

* The gate and the input end of the feedback network move together, so OUT
* carries the feedforward through the network as in the closed loop.
vdd    vdd   0    {vdd}
vrange rn    0    {range_n}
vboot  bn    0    {vdd}
vgate  gate  0    dc {vin_dark} ac 1
xpins  vdd ibias range boot_dis rn bn pins
xbias  vdd 0 ibias vbn vbnf vbc vgb vbnr refd vcl bias
xrep   vdd 0 refd ref vbnr vbc vcl amplifier
xrepfb vdd 0 refd ref range feedback
xamp   vdd 0 gate out vbn vbc vcl amplifier
xfb    vdd 0 gate out range feedback
cout   out 0 1p
cref   ref 0 1p

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ref)
op
let out_dc = v(out)
let ref_dc = v(ref)
print out_dc ref_dc
ac dec 50 100k 10g
wrdata amplifier.txt v(out)
.endc
.end
