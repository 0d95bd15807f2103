==============================
coolbeam-frontend failure notes
==============================

Each note gives what failed, why, and the fix.

1 Photodiode capacitors in a brace expression
=============================================

The bench photodiode first wrote its pole capacitors as ``{1/(2*pi*2e9*1k)}``. ngspice stopped with a fatal error, because ``pi`` is not defined in its parameter expressions. The constant is now written out as a number.

2 Load mirror on the filtered line
==================================

The bench current first went into a diode at VBN, and every mirror gate sat on that node, so the load M3 and the replicas shared one unfiltered bias line. The diode now takes the bench current on IBIAS, and VBN is IBIAS through an rppd and MIM filter (about 21 kOhm and 0.34 pF). The low branch was trimmed with it, from 11.85 um to 11 um, to bring the low range to 2.49 kOhm at tt.

3 Replica loop could not be opened
==================================

The replica amplifier closed its unity feedback inside the bias cell, so no bench could insert a source in the loop that drives REF. The replica gate is now a port of the bias cell (refin), and the top level ties it to REF. The loop_ref bench opens it there.

4 Sink knee read at the wrong sweep points
==========================================

The first headroom bench read the sink copy's saturated current at fixed times of its drain ramp, which did not fall at the intended 0.55 V and 0.4 V. The saturated line was then wrong and gave a knee near 0.49 V. The bench now reads both points where the swept drain voltage crosses them.

5 Stack at ff_hot
=================

At ff_hot, M1 is in triode in the dark, so the amplifier's gain falls 1 dB only 71 mV above dark OUT (cascode margin -78.7 mV) and THD rises to -50.4 dBc. M1 and M2 share the headroom at one current density, and widening both together does not help. The fix is planned as M2 wide in weak inversion and M1 set by current density, closed together with IN at ss_cold in the headroom bench.

6 Sink in triode
================

The follower sink M5 carries about 0.8 mA at 0.5 um length and is in moderate inversion, with a knee near 0.2 V. The anode sits at 0.131 V at ss_cold, so the sink margin is -64.8 mV there and -51.8 mV at ss_hot. The fix is planned as a sink in weak inversion at -40 C and a lower divider fraction.

7 NMOS switch in the low range
==============================

The low-range switch is an NMOS whose gate drive is VDD minus OUT. At ff_hot OUT sits at 0.88 V, so the switch takes 30% of the branch voltage at full scale and the incremental low-range transimpedance rises by 59% from 1 uA to 29 uA (22% at tt). The fix is planned as a transmission gate.

8 Bandwidth at ss_cold
======================

With gm1 at about 2.6 mS the high range reaches only 60.8 MHz and the low range 141.2 MHz at ss_cold, as schematic, which leaves nothing for extraction. The fix is planned as a larger amplifier current, about 4 mS of gm1 at ss_cold, within the power row.

9 Overload
==========

During a ten-times overload IN falls to -0.23 V at tt, and on recovery the follower gate reaches 1.47 V, above the supply and the oxide rating. The bench photodiode has no forward junction and the front end has no clamp. The fix is planned as both.
