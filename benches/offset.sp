* offset  dark OUT minus REF in both ranges
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(vdd)

* high range
tran 1n 6u
wrdata high.txt v(out) v(ref)

* low range: RANGE_N taken to the supply
let supply = v(vdd)[0]
alter vrange dc = $&supply
tran 1n 6u
wrdata low.txt v(out) v(ref)
.endc
.end
