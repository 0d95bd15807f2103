* chain  whole front end, photocurrent steps, range changes and overload
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice

.param vdd=1.2

* supply and bench current
vdd    vdd   0      {vdd}
ibias  vdd   ibias  10u
rbias  ibias 0      10meg
cbias  ibias 0      0.2p

* pins from kit inverters
vrq    rq    0      pwl(0 0 4u 0 4.002u {vdd} 8u {vdd} 8.002u 0)
xrng   range rq     vdd 0 sg13g2_inv_1
vbq    bq    0      {vdd}
xboot  boot  bq     vdd 0 sg13g2_inv_1

* light: 4 uA, range change, 24 uA, 60 uA overload
vlight light 0      pwl(0 0 2u 0 2.002u 4 6u 4 6.002u 24 8u 24 8.002u 60 9u 60 9.002u 0)

xdut   vdd 0 ibias pdk pda out ref range boot coolbeam_frontend
xpd    pdk pda light photodiode
cout   out 0        1p
cref   ref 0        1p

.option method=gear reltol=1e-4
.control
option num_threads=1
save v(out) v(ref) v(pdk) v(pda)
tran 2n 14u
meas tran dark_v    find v(out) at=1.95u
meas tran high_v    find v(out) at=3.95u
meas tran low1_v    find v(out) at=5.95u
meas tran low2_v    find v(out) at=7.95u
meas tran dark_end  find v(out) at=13.9u
let revb = v(pdk) - v(pda)
meas tran rev_min   min revb from=8u to=14u
meas tran recovered when v(out)=dark_end+5m fall=last
let tz_high_kohm = (high_v - dark_v)/4u/1k
let tz_low_kohm  = (low2_v - low1_v)/20u/1k
let overload_recovery_us = (recovered - 9.002u)/1u
let lowest_reverse_bias_v = rev_min
print tz_high_kohm tz_low_kohm overload_recovery_us lowest_reverse_bias_v
.endc
.end
