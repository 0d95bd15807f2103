* link_100m  PRBS7 photocurrent at 100 Mb/s, high range, two diffusion shares
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice
.include $ROOT/benches/link/prbs7_100m.pwl

* Two copies of the bench share the light source: one photodiode with the
* slow diffusion share at 0.3, one with the drift path alone.
vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
xdiffusion vdd light out_diffusion ref_diffusion pdk_diffusion pda_diffusion rn bn testbed diffusion=0.3
xdrift     vdd light out_drift     ref_drift     pdk_drift     pda_drift     rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_diffusion) v(ref_diffusion) v(out_drift) v(ref_drift)

* two pattern periods and the 3 ns latency window; the first period is dropped
tran 100p 2.545u 0 200p
let eye_diffusion = v(out_diffusion) - v(ref_diffusion)
let eye_drift     = v(out_drift) - v(ref_drift)
wrdata link_diffusion.txt eye_diffusion
wrdata link_drift.txt eye_drift
.endc
.end
