* =============================================================================
* coolbeam_frontend.spice  Top level of the photodiode front end
* =============================================================================

.subckt coolbeam_frontend VDD VSS IBIAS PD_K PD_A OUT REF RANGE BOOT_DIS

* bias and replica
xbias      VDD VSS IBIAS vbn vbnf vbc vgb REF REF vcl         bias

* gain stage
xamplifier VDD VSS PD_K OUT vbn vbc vcl                       amplifier

* feedback network
xfeedback  VDD VSS PD_K OUT RANGE                             feedback

* bootstrap
xfollower  VDD VSS PD_K PD_A vgb vbnf BOOT_DIS                follower

.ends coolbeam_frontend
