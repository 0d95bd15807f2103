* step_tail  high-range step with the diffusion path on
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 pwl(0 0 1u 0 1.002u 4)
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0.3

.control
option num_threads=1
save v(out)
tran 1n 6u
meas tran dark_v  avg v(out) from=0.8u to=0.95u
meas tran at_1us  find v(out) at=2.002u
meas tran final_v avg v(out) from=5.8u to=6u
let tail_pct = (final_v - at_1us)/(final_v - dark_v)*100
let step_mv  = (final_v - dark_v)*1e3
print tail_pct step_mv
.endc
.end
