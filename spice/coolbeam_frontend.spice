* =============================================================================
* coolbeam_frontend.spice  Top level of the photodiode front end
* =============================================================================

.subckt coolbeam_frontend VDD VSS IBIAS PD_K PD_A OUT REF RANGE BOOT_DIS

* bias
xbias      VDD VSS IBIAS vbn vbnf vbc vgb vbnr refd vcl            bias

* gain stage
xamplifier VDD VSS PD_K OUT vbn vbc vcl                            amplifier

* feedback network
xfeedback  VDD VSS PD_K OUT RANGE                                  feedback

* bootstrap
xfollower  VDD VSS PD_K PD_A vgb vbnf BOOT_DIS                     follower

* Replica of the whole input loop, dark, with the bias block's replica
* photodiode at refd. REF follows a supply ripple as OUT does, so the ripple
* cancels in OUT - REF up to and beyond the loop's crossover.
xreplica   VDD VSS refd REF vbnr vbc vcl                           amplifier
xfeedback_replica VDD VSS refd REF RANGE                           feedback

.ends coolbeam_frontend
