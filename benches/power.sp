* power  supply power in the dark, bench current included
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
save v(vdd) i(vdd)
tran 1n 5u
meas tran supply_a avg i(vdd) from=4u to=5u
meas tran supply_v avg v(vdd) from=4u to=5u
let supply_ma = -supply_a*1e3
let power_mw  = supply_ma*supply_v
print power_mw supply_ma
.endc
.end
