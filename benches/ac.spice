* =============================================================================
* ac.spice  Transimpedance against frequency, drift path only
* =============================================================================
* The deck that includes this sets range_n and boot_dis_n, the levels driven
* into the RANGE and BOOT_DIS inverters. A deck of the transistor core that
* sets the control variable gate_probe also reads the follower gate; the
* model's deck has no follower.

vdd    vdd   0 {vdd}
vrange rn    0 {range_n}
vboot  bn    0 {boot_dis_n}
vlight light 0 dc 0 ac 1
xtb    vdd light out ref pdk pda rn bn testbed diffusion=0

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(pda) v(pdk)
if $?gate_probe
  save v(xtb.xdut.xfollower.g)
end
ac dec 50 1k 10g
wrdata ac.txt v(out)

* anode over cathode, the bootstrap's share of the junction signal
let ratio = abs(v(pda)/v(pdk))
meas ac boot_ratio find ratio at=10meg
print boot_ratio

* follower gate over cathode; with BOOT_DIS held the gate must stay still
if $?gate_probe
  let gate = abs(v(xtb.xdut.xfollower.g)/v(pdk))
  meas ac gate_ratio_10m find gate at=10meg
  meas ac gate_ratio_60m find gate at=60meg
  print gate_ratio_10m gate_ratio_60m
end
.endc
