* psrr  supply ripple on VDD into OUT - REF, both ranges, dark and half scale
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

* The ripple rides on the supply source; the bench current, the pin
* inverters and the photodiode see it as in the other benches. Light is
* 0 uA and half scale: 3 uA in the high range, 15 uA in the low range.
vdd    vdd   0 dc {vdd} ac 1
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(ref) v(vdd)

* the supply level, for driving RANGE high
op

* each run gives the transfer in dB at 1 MHz, its largest value up to
* 1 MHz, its largest value up to 1 GHz and the first frequency within
* 0.01 dB of that; the rejection printed below is the transfer negated
* high range, dark, then 3 uA
ac dec 50 100 1g
let h = db(v(out) - v(ref))
meas ac at1m  find h at=1meg
meas ac lf    max h from=100 to=1.001meg
meas ac peak  max h from=100 to=1g
let near = h - peak + 0.01
meas ac fpeak when near=0 rise=1
wrdata psrr_high_dark.txt v(out)-v(ref)
alter vlight dc=3
ac dec 50 100 1g
let h = db(v(out) - v(ref))
meas ac at1m  find h at=1meg
meas ac lf    max h from=100 to=1.001meg
meas ac peak  max h from=100 to=1g
let near = h - peak + 0.01
meas ac fpeak when near=0 rise=1
wrdata psrr_high_half.txt v(out)-v(ref)

* low range, dark, then 15 uA
let supply_level = op1.v(vdd)
alter vrange dc = $&supply_level
alter vlight dc=0
ac dec 50 100 1g
let h = db(v(out) - v(ref))
meas ac at1m  find h at=1meg
meas ac lf    max h from=100 to=1.001meg
meas ac peak  max h from=100 to=1g
let near = h - peak + 0.01
meas ac fpeak when near=0 rise=1
wrdata psrr_low_dark.txt v(out)-v(ref)
alter vlight dc=15
ac dec 50 100 1g
let h = db(v(out) - v(ref))
meas ac at1m  find h at=1meg
meas ac lf    max h from=100 to=1.001meg
meas ac peak  max h from=100 to=1g
let near = h - peak + 0.01
meas ac fpeak when near=0 rise=1
wrdata psrr_low_half.txt v(out)-v(ref)

* rejection in dB, the worse of the two light levels in each range
let psrr_high_1mhz_db  = -ac1.at1m
let psrr_high_lf_db    = -ac1.lf
let psrr_high_min_db   = -ac1.peak
let psrr_high_fmin_mhz = ac1.fpeak/1e6
if ac2.at1m > -psrr_high_1mhz_db
  let psrr_high_1mhz_db = -ac2.at1m
end
if ac2.lf > -psrr_high_lf_db
  let psrr_high_lf_db = -ac2.lf
end
if ac2.peak > -psrr_high_min_db
  let psrr_high_min_db   = -ac2.peak
  let psrr_high_fmin_mhz = ac2.fpeak/1e6
end
let psrr_low_1mhz_db  = -ac3.at1m
let psrr_low_lf_db    = -ac3.lf
let psrr_low_min_db   = -ac3.peak
let psrr_low_fmin_mhz = ac3.fpeak/1e6
if ac4.at1m > -psrr_low_1mhz_db
  let psrr_low_1mhz_db = -ac4.at1m
end
if ac4.lf > -psrr_low_lf_db
  let psrr_low_lf_db = -ac4.lf
end
if ac4.peak > -psrr_low_min_db
  let psrr_low_min_db   = -ac4.peak
  let psrr_low_fmin_mhz = ac4.fpeak/1e6
end
print psrr_high_1mhz_db psrr_high_lf_db psrr_high_min_db psrr_high_fmin_mhz
print psrr_low_1mhz_db psrr_low_lf_db psrr_low_min_db psrr_low_fmin_mhz
.endc
.end
