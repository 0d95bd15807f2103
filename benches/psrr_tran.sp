* psrr_tran  5 mV, 100 MHz supply ripple sampled at fixed phases
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

* The ripple starts at time 0 from the operating point. OUT - REF is read
* over the last 10 periods at 16 phases of the ripple, each phase averaged
* over the periods as a clocked ADC sees it, and the error at a phase is
* its departure from the mean over all phases.
vdd    vdd   0 dc {vdd} sin({vdd} 5m 100meg 0 0 0)
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 0
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
save v(out) v(ref) v(vdd)

* high range, then low range with RANGE at the supply
set run = 1
while $run <= 2
  if $run = 2
    alter vrange dc = $supply
  end
  tran 50p 300n 0 50p
  let supply_level = v(vdd)[0]
  set supply = $&supply_level
  let diff = v(out) - v(ref)
  linearize diff

  * phase averages over the last periods
  let phases  = 16
  let periods = 10
  let step    = 10n/phases
  let start   = 200n
  let sample  = vector(phases)*0
  let k = 0
  while k < periods*phases
    let phase = k - floor(k/phases)*phases
    let index = floor((start + k*step)/50p + 0.5)
    let sample[phase] = sample[phase] + diff[index]/periods
    let k = k + 1
  end
  let departure = abs(sample - mean(sample))*1e3
  let worst = vecmax(departure)
  let at0   = departure[0]
  if $run = 1
    let ripple_high_worst_mv  = worst
    let ripple_high_phase0_mv = at0
    set high_worst  = $&worst
    set high_phase0 = $&at0
  end
  let next = $run + 1
  set run = $&next
end
let ripple_high_worst_mv  = $high_worst
let ripple_high_phase0_mv = $high_phase0
let ripple_low_worst_mv   = worst
let ripple_low_phase0_mv  = at0
print ripple_high_worst_mv ripple_high_phase0_mv ripple_low_worst_mv ripple_low_phase0_mv
.endc
.end
