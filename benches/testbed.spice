* =============================================================================
* testbed.spice  Front end with bench current, pin drivers and loads
* =============================================================================

* -----------------------------------------------------------------------------
* Bench current and static pins
* -----------------------------------------------------------------------------
* range_n and boot_dis_n drive kit inverters, so RANGE and BOOT_DIS see real
* edges and a real source impedance. ibias0 is the bench current at time 0.

.subckt pins vdd ibias range boot_dis range_n boot_dis_n ibias0=10u
ibias  vdd    ibias  pwl(0 {ibias0} 1u 10u)
rbias  ibias  0      10meg
cbias  ibias  0      0.2p
xrange range    range_n    vdd 0 sg13g2_inv_1
xboot  boot_dis boot_dis_n vdd 0 sg13g2_inv_1
.ends pins

* -----------------------------------------------------------------------------
* Front end with photodiode and ADC inputs
* -----------------------------------------------------------------------------

.subckt testbed vdd light out ref pdk pda range_n boot_dis_n diffusion=0 ibias0=10u
xpins  vdd ibias range boot_dis range_n boot_dis_n pins ibias0={ibias0}
xdut   vdd 0 ibias pdk pda out ref range boot_dis coolbeam_frontend
xpd    pdk pda light photodiode diffusion={diffusion}
cout   out 0 1p
cref   ref 0 1p
.ends testbed
