* input_admittance  admittance at IN with the bootstrap, feedback current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

* IN and OUT are held at their dark levels, and each is driven in turn.
* The photocurrent enters the anode, so the share of an anode current that
* returns to IN through the junction is read as well.
* The amplifier output and the output end of the feedback network sit on
* separate sources, so i(vfout) is the current through the network alone.
vdd    vdd   0    {vdd}
vrange rn    0    {range_n}
vboot  bn    0    {vdd}
vlight light 0    0
vin    in    0    dc {vin_dark} ac 1
vaout  aout  0    dc {vout_dark} ac 0
vfout  fout  0    dc {vout_dark} ac 0
iinj   0     pda  dc 0 ac 0
xpins  vdd ibias range boot_dis rn bn pins
xbias  vdd 0 ibias vbn vbnf vbc vgb vbnr refd vcl bias
xrep   vdd 0 refd ref vbnr vbc vcl amplifier
xrepfb vdd 0 refd ref range feedback
xamp   vdd 0 in aout vbn vbc vcl amplifier
xfb    vdd 0 in fout range feedback
xfol   vdd 0 in pda vgb vbnf boot_dis follower
xpd    in pda light photodiode diffusion=0
cref   ref 0 1p

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vfout)

* IN driven, OUT held
ac dec 50 100k 10g
let y_total    = -i(vin)
let y_feedback = i(vfout)
wrdata admittance.txt y_total y_feedback

* OUT driven, IN held
alter vin    acmag=0
alter vaout  acmag=1
alter vfout  acmag=1
ac dec 50 100k 10g
let y_reverse = -i(vin)
wrdata reverse.txt y_reverse

* current into the anode, IN and OUT held
alter vaout  acmag=0
alter vfout  acmag=0
alter iinj   acmag=1
ac dec 50 100k 10g
let anode_return = i(vin)
wrdata anode.txt anode_return
.endc
.end
