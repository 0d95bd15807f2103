* =============================================================================
* loop.spice  Loop gain by double injection, bootstrap on and held
* =============================================================================
* The deck that includes this wires testbed_open so that the loop under test
* returns at node ret and continues at node fwd, and sets range_n.

* -----------------------------------------------------------------------------
* Front end with its two loops open
* -----------------------------------------------------------------------------
* Same wiring as coolbeam_frontend, but the amplifier gate (ina), the
* replica's input node (refd) and the replica gate (refg) are ports, so a
* bench can break either loop.

.subckt frontend_open VDD VSS IBIAS PD_K PD_A OUT REF RANGE BOOT_DIS INA REFD REFG
xbias      VDD VSS IBIAS vbn vbnf vbc vgb vbnr REFD vcl            bias
xamplifier VDD VSS INA OUT vbn vbc vcl                             amplifier
xfeedback  VDD VSS PD_K OUT RANGE                                  feedback
xfollower  VDD VSS PD_K PD_A vgb vbnf BOOT_DIS                     follower
xreplica   VDD VSS REFG REF vbnr vbc vcl                           amplifier
xfeedback_replica VDD VSS REFD REF RANGE                           feedback
.ends frontend_open

.subckt testbed_open vdd light out ref pdk pda ina refd refg range_n boot_dis_n
xpins  vdd ibias range boot_dis range_n boot_dis_n pins
xdut   vdd 0 ibias pdk pda out ref range boot_dis ina refd refg frontend_open
xpd    pdk pda light photodiode diffusion=0
cout   out 0 1p
cref   ref 0 1p
.ends testbed_open

* -----------------------------------------------------------------------------
* Injection
* -----------------------------------------------------------------------------

vdd    vdd   0   {vdd}
vrange rn    0   {range_n}
vboot  bn    0   {vdd}
vlight light 0   0
vinj   fwd   ret dc 0 ac 0
iinj   0     fwd dc 0 ac 0

.control
option num_threads=1
save v(ret) v(fwd) i(vinj)

* bootstrap on: voltage, then current injection
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 50 10k 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 10k 10g

* bootstrap held
alter vboot dc=0
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 50 10k 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 10k 10g

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv_on  = -ac1.v(ret)/ac1.v(fwd)
let ti_on  = ac2.i(vinj)/(1 - ac2.i(vinj))
let t_on   = (tv_on*ti_on - 1)/(tv_on + ti_on + 2)
let tv_off = -ac3.v(ret)/ac3.v(fwd)
let ti_off = ac4.i(vinj)/(1 - ac4.i(vinj))
let t_off  = (tv_off*ti_off - 1)/(tv_off + ti_off + 2)
let mag_on  = abs(t_on)
let mag_off = abs(t_off)
let ph_on   = 180/pi*cph(t_on)
let ph_off  = 180/pi*cph(t_off)
meas ac fc_on   when mag_on=1 fall=1
meas ac phc_on  find ph_on when mag_on=1 fall=1
meas ac fc_off  when mag_off=1 fall=1
meas ac phc_off find ph_off when mag_off=1 fall=1
let pm_deg               = 180 + phc_on
let crossover_mhz        = fc_on/1e6
let pm_noboot_deg        = 180 + phc_off
let crossover_noboot_mhz = fc_off/1e6
let loop_gain_db         = 20*log10(mag_on[0])
print pm_deg crossover_mhz pm_noboot_deg crossover_noboot_mhz loop_gain_db
.endc
