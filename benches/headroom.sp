* headroom  reverse bias, sink knee and cascode ceiling
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

* copy of the follower as a sink: gate held at 0 V, so M4 is off and the
* swept anode carries the current of M5 alone, on the bench's VBNF
bvbnf  vbnf_copy 0 v=v(xtb.xdut.vbnf)
vsweep sweep     0 pwl(0 0.6 3u 0.6 13u 0)
xsink  vdd 0 0 sweep 0 vbnf_copy vdd follower

* copies of the amplifier for the knees of M1 and M2, out swept from 0 V
* to the supply, input at the dark IN. For M1 the cascode gate sits at
* -0.5 V, so M2 is a closed switch even with n1 near 0.5 V. The M2 copy
* keeps the real VBC, so M1 feeds it as in the dark. Their supply is 0 V at
* the operating point, so the dc sweep below sees them switched off.
vcopy   vdd_copy 0 pwl(0 0 1u {vdd})
vstack1 stack1   0 pwl(0 0 3u 0 13u {vdd})
vstack2 stack2   0 pwl(0 0 3u 0 13u {vdd})
bin1    in_copy  0 v=v(pdk)
bvbc    vbc_copy 0 v=v(xtb.xdut.vbc)
vneg    neg      0 -0.5
xm1     vdd_copy 0 in_copy stack1 0 neg 0 amplifier
xm2     vdd_copy 0 in_copy stack2 0 vbc_copy 0 amplifier

.control
option num_threads=1
save v(vdd) v(out) v(pdk) v(pda) v(sweep) i(vsweep) v(stack2) v(xm1.n1) v(xm2.n1)
save v(xtb.xdut.xamplifier.n1) i(vstack1) i(vstack2)

* dark levels, then the sink copy swept from 0.6 V down to 0 V
tran 2n 13u
meas tran in_dark    avg v(pdk) from=2.5u to=2.9u
meas tran anode_dark avg v(pda) from=2.5u to=2.9u
meas tran out_dark   avg v(out) from=2.5u to=2.9u

* the saturated current is a line through 0.55 V and 0.4 V, so the
* channel-length slope of M5 does not count as a fall below it
meas tran i_high     find i(vsweep) when v(sweep)=0.55
meas tran i_low      find i(vsweep) when v(sweep)=0.4
let sat_line = i_high + (v(sweep) - 0.55)*(i_low - i_high)/(0.4 - 0.55)
let sat_ratio = i(vsweep)/sat_line
meas tran t_knee when sat_ratio=0.98 fall=1 from=3u
meas tran knee_v find v(sweep) at=t_knee

* M1 and M2 knees, same rule on the copies' currents
meas tran n1_dark    avg v(xtb.xdut.xamplifier.n1) from=2.5u to=2.9u
let supply = v(vdd)[0]
let vsd1 = supply - v(xm1.n1)
let vsd2 = v(xm2.n1) - v(stack2)
let i1 = -i(vstack1)
let i2 = -i(vstack2)
meas tran i1_high find i1 when vsd1=0.55 from=3u
meas tran i1_low find i1 when vsd1=0.4 from=3u
let ratio1 = i1/(i1_high + (vsd1 - 0.55)*(i1_low - i1_high)/(0.4 - 0.55))
meas tran t1_knee when ratio1=0.98 fall=1 from=3u
meas tran vsd1_knee find vsd1 at=t1_knee
meas tran i2_high find i2 when vsd2=0.55 from=3u
meas tran i2_low find i2 when vsd2=0.4 from=3u
let ratio2 = i2/(i2_high + (vsd2 - 0.55)*(i2_low - i2_high)/(0.4 - 0.55))
meas tran t2_knee when ratio2=0.98 fall=1 from=3u
meas tran vsd2_knee find vsd2 at=t2_knee

* amplifier gain along the photocurrent sweep, high range
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc vlight 0 40 0.1
let gain_db = 20*log10(abs(deriv(v(out))/deriv(v(pdk))))
let gain_dark_db = gain_db[1]
let gain_drop = gain_db - gain_dark_db + 1
meas dc out_1db find v(out) when gain_drop=0 fall=1

* reverse bias at full-scale light, high range (6 uA)
let junction = v(pdk) - v(pda)
meas dc rb_full_high find junction at=6

* figures
let reverse_bias_v    = tran1.in_dark - tran1.anode_dark
let sink_margin_mv    = (tran1.anode_dark - tran1.knee_v)*1e3
let cascode_margin_mv = (out_1db - (tran1.out_dark + 0.15))*1e3
let m1_margin_mv      = (tran1.supply - tran1.n1_dark - tran1.vsd1_knee)*1e3
let m2_margin_mv      = (tran1.n1_dark - tran1.out_dark - tran1.vsd2_knee)*1e3
let reverse_bias_full_high_v = rb_full_high
print reverse_bias_v sink_margin_mv cascode_margin_mv gain_dark_db
print m1_margin_mv m2_margin_mv reverse_bias_full_high_v

* reverse bias at full-scale light, low range (30 uA)
let supply_level = tran1.supply
alter vrange dc = $&supply_level
dc vlight 0 30 0.5
let junction = v(pdk) - v(pda)
meas dc reverse_bias_full_low_v find junction at=30
.endc
.end
