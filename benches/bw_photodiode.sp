* bw_photodiode  high-range bandwidth against photodiode capacitance
.include $ROOT/spice/coolbeam_frontend.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/testbed.spice

vdd    vdd   0 {vdd}
vrange rn    0 0
vboot  bn    0 {vdd}
vlight light 0 dc 0 ac 1
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
save v(out)

* the junction capacitor of the bench photodiode in hundredths of a pF;
* bandwidth is the last -3 dB crossing below the 100 kHz level
foreach hundredths 025 050 075 100 125 150 200
  let value = $hundredths*1e-14
  alter c.xtb.xpd.cj = $&value
  ac dec 50 100k 2g
  let gain  = abs(v(out))
  let level = gain[0]/sqrt(2)
  meas ac f3db when gain=level fall=last
  let bw_mhz_$hundredths = f3db/1e6
  print bw_mhz_$hundredths
end
.endc
.end
