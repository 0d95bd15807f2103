* startup  supply and bench current ramped from zero in 1 us
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 pwl(0 0 1u {vdd})
vlight light 0 0
xtb    vdd light out ref pdk pda 0 vdd testbed diffusion=0 ibias0=0

.control
option num_threads=1
save v(out) v(ref)
tran 2n 40u
meas tran out_final avg v(out) from=39u to=40u
meas tran ref_final avg v(ref) from=39u to=40u
let out_error = abs(v(out) - out_final)
let ref_error = abs(v(ref) - ref_final)
meas tran out_settled when out_error=5m cross=last
meas tran ref_settled when ref_error=5m cross=last
let settle_us = (out_settled + ref_settled + abs(out_settled - ref_settled))/2/1u
print settle_us
.endc
.end
