=====================================
coolbeam-frontend design review table
=====================================

1 Findings on the plan
======================

The plan was read against the specification before any circuit was drawn, and each case below was worked through by hand at its worst corner. The table gives the failing case, its severity, the fix taken into the plan and the bench or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Low-range switch at ss_cold: a minimum-length transmission gate is near threshold with OUT at 0.42 V to 0.6 V, so its on-resistance reaches kOhms and the low range misses its transimpedance.
     - blocks a row
     - NMOS switch with its gate at VDD and L above minimum, on-resistance held at ss_cold and ss_hot with OUT at dark plus 75 mV.
     - chain (function_low), ac_low, loop_low at every corner; linearity at ss_cold (section 2)
   * - R2
     - Low-range transimpedance at tt: M1 must supply the photocurrent through the feedback, so 25k in parallel with 2.78k gives only 2.08 kOhm to 2.18 kOhm.
     - blocks a row
     - Low branch sized with its switch so that the parallel value is 2.5 kOhm plus 1/gm1.
     - chain (function_low_tt, function_high_tt)
   * - R3
     - Cascode at ff_hot with OUT at dark plus 150 mV: an M1 in strong inversion and longer than minimum takes all the headroom.
     - blocks a row
     - M1 at minimum length, VBC holding M1 just above saturation.
     - headroom (cascode_swing), thd_high at ff_hot
   * - R4
     - Anode headroom at ss_cold: a reverse bias made of bench current times rppd moves 10% with the resistor corner.
     - risks a row
     - Anode set as a fixed fraction of a replica of IN by matched rppd, sink in weak inversion.
     - headroom (reverse_bias, sink_saturation) at ss_cold
   * - R5
     - Input capacitance left out the follower input, the open low branch and the resistor ends, so the phase margin fell to about 50 deg.
     - risks a row
     - Input capacitance built up part by part, Cf_h chosen for margin at ff_cold and bandwidth at ss_hot.
     - ac_high, loop_high at every corner
   * - R6
     - A level-shift current drawn from REF pulls it 13 mV low and breaks the offset row.
     - risks a row
     - REF carries only the ADC, a second replica output feeds the anode divider.
     - offset, 30 samples at tt
   * - R7
     - With the bootstrap held, Cc and the whole junction load IN and the loop peaks.
     - risks a reported figure
     - Bandwidth and margin reported with the bootstrap held.
     - loop_high and loop_low (pm_noboot_deg), ac_high_noboot
   * - R8
     - Overload at ss_cold pulls IN near 0 V and kicks the follower gate above VDD on recovery.
     - minor
     - Overload and recovery added to the chain.
     - chain (overload_recovery_us, lowest_in_v, highest_g_v)
   * - R9
     - A shared VBN line carries bias noise through the sink onto the anode.
     - minor
     - Sink on its own filtered VBNF, M3 on a filtered VBN.
     - noise_high
   * - R10
     - The follower's negative-conductance estimate was twentyfold too large.
     - minor
     - Expression corrected, anode capacitance kept small.
     - loop_high
   * - R11
     - With the diffusion path on, the output is still 6% short 50 ns after a step.
     - minor
     - The chain reads every level at least 1 us after its step.
     - chain, step_tail
   * - R12
     - CI time of 45 to 60 CPU minutes fits 30 minutes only if spread over cores.
     - minor
     - Measured on the first CI run.
     - .ci/run wall time (README, section 3)
   * - R13
     - THD bench with the diffusion path on: 30% of the light lies behind a 5 MHz pole, so only 5.4 uA peak-to-peak reaches the junction and a circuit at -39 dBc could pass.
     - risks a row
     - thd_high runs with the diffusion share at zero, and the THD measurement refuses a photocurrent that is not 6 uA peak-to-peak on a 3 uA mean within 2%.
     - thd_high (current_pp_ua, current_mean_ua), tests/test_thd.py

2 Low-range switch at ss_cold
=============================

The linearity bench was run once, outside CI, at ss_cold (`signoff sim signoff/coolbeam.toml linearity --corner ss_cold`, 2026-12-22). With OUT at dark plus 75 mV in the low range, the NMOS switch takes 8.1% of the branch voltage and the incremental transimpedance is 2.40 kOhm. From 1 uA to 29 uA it rises from 2.30 kOhm to 2.38 kOhm (3.3%). The R1 case therefore holds at ss_cold. The same bench at the other corners shows that the worst case is ff_hot, where the switch takes 30% of the branch and the incremental transimpedance rises by 59% (finding R17).

3 Findings on the first circuit
===============================

The first circuit was run at the five corners, and the plan was revised for each finding below. The circuit now carries every fix. The figures are from ``signoff run signoff/coolbeam.toml`` on 2026-12-22, with the amplifier, the follower and the feedback network extracted and the bias block as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14, R20, R21
     - At ff_hot M1 is in triode in the dark and the 150 mV swing does not fit (cascode margin -78.7 mV, THD -50.4 dBc). Narrowing M1 helps ff_hot but lowers IN at ss_cold.
     - blocks a row
     - M2 is 660 um in weak inversion, M1 55 um at 0.55 mA, and VBC comes from a second replica at M1's density. Both ends were closed together in the headroom bench: cascode margin +14.4 mV at ff_hot, IN 0.360 V at ss_cold, THD -66.8 dBc at ff_hot and -63.3 dBc at worst (ss_hot).
     - headroom (cascode_swing, m1_margin_mv, m2_margin_mv), thd_high at ff_hot
   * - R15
     - VBC from a lone diode does not track M1.
     - risks a row
     - VBC is the output of a replica of M1 and M2 at M1's density whose input is its own output, so it follows the dark IN. By the 2% knee rule M1 sits 81 mV to 102 mV inside its knee at every corner, and M2 keeps 245 mV to 477 mV. Saturating M1 costs the cascode row (section 4).
     - headroom, which prints both margins
   * - R16
     - The sink is in triode at ss_cold (margin -64.8 mV) and ss_hot (-51.8 mV).
     - blocks a row
     - The sink is 400 um at 0.5 um and 0.1 mA, in weak inversion, and the anode is 16% of VBC plus the replica follower offset: sink margin +23.7 mV and reverse bias 0.262 V at ss_cold. At ss_hot the margin is -59.5 mV (section 4).
     - headroom (sink_saturation, reverse_bias)
   * - R17, R24
     - The NMOS switch alone makes the low range nonlinear: +59% incremental transimpedance at ff_hot, +22% at tt.
     - blocks a row
     - Transmission gate of a 60 um NMOS at 0.3 um and a 32 um PMOS. The spread is at most 2.69% (ss_hot) and the switch takes at most 3.13% of its branch at 29 uA, 3.02% at the ff_hot_low crossing.
     - linearity (linearity_low, linearity_high, switch_share), chain, ac_low
   * - R18, R22
     - Bandwidth margin: 60.8 MHz and 141.2 MHz at ss_cold as schematic.
     - blocks a row
     - Amplifier at 0.55 mA, a follower sink with output resistance, Cf_h of 38 fF against the drawn resistor and Cf_l of 97 fF. The slowest corner is ss_hot with 75.6 MHz and 199.2 MHz extracted, the high-range margin is 61.5 deg at ff_hot, and the power is 1.63 mW at tt.
     - ac_high, ac_low, loop_high, loop_low at every corner; power
   * - R19, R23
     - Overload: IN falls to -0.23 V at tt and the follower gate reaches 1.47 V.
     - risks reliability
     - Forward diode in the bench photodiode, and a 4 um NMOS clamp on IN whose gate sits 0.1 V under a replica of the dark IN. Lowest IN 0.119 V at ss_cold, follower gate at least 0.27 V under VDD, recovery within 0.37 us.
     - chain (overload_in, overload_gate)
   * - R25
     - Crossing ff_hot_low (fast, 1.08 V, 85 C): the PMOS half of the gate has only OUT as Vsg, and the switch took 3.35% of its branch at 29 uA.
     - risks a row
     - PMOS half widened from 24 um to 32 um (3.02%), and ff_hot_low added as a corner of the project's configuration.
     - linearity (switch_share) at ff_hot_low; doc/corners.rst

4 Findings on the range-control logic and the model
===================================================

range_ctrl and its place in the chain were worked through with the chain bench at ss_hot and ss_cold, the Icarus bench and reset test, and the OpenROAD flow. The figures are from ``signoff sim signoff/coolbeam.toml chain`` at those corners and ``make flow`` on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A count from the first settling of OUT (1 mV in about 30 ns) raises ready while OUT is still up to 1 mV from its level, because the step ends in a slower tail.
     - risks a row
     - The count is taken from settling to 0.2 mV, 131 ns from the RANGE edge at ss_hot (low to high range, 4 uA) and 106 ns at ss_cold. 32 clock periods give 320 ns.
     - chain (ready_margin at every corner), logic bench
   * - R27
     - rst_n released at any phase of clk can leave the count or a pin register metastable, and the flow could only time it as a synchronous input.
     - risks function
     - A two-flop reset synchroniser inside range_ctrl: reset is asserted at once and released on the second clock edge. The flow times the synchroniser's output for recovery and removal and no path from the pin.
     - logic bench and reset test, flow
   * - R28
     - ready rises 34 clock periods (340 ns) after reset, but the analog start-up takes up to 1.15 us (ff_cold) and its limit is 20 us.
     - risks use
     - None in the logic, because range_ctrl cannot see the bias. The datasheet requires rst_n to stay asserted until 20 us after the supply and the bench current are on.
     - startup, datasheet section 5
   * - R29
     - With a hold margin of 0.1 ns, a register-to-register path kept 0.090 ns of hold slack at the fast corner.
     - risks a row
     - HOLD_SLACK_MARGIN of 0.25 ns in the flow. The fast corner keeps 0.229 ns.
     - flow (flow_slack_fast)
   * - R30
     - A model built from the amplifier's gain, the feedback values and the input capacitance alone puts the low-range bandwidth 9% high at tt, because part of the photocurrent enters the driven anode and returns to IN.
     - risks a row
     - The model bench measures the input admittance and the anode return with IN and OUT held, and builds the loop from them. Errors at tt are +0.74% and +0.20%.
     - model (model_bw_high, model_bw_low)
   * - R31
     - The model's nonlinearity is static. On transistors the high-range THD at full scale goes from -83.1 dBc at 1 MHz to -64.1 dBc at 10 MHz, and the model gives about -74 dBc at both.
     - limits use
     - None in the model. The dynamic range is taken at -40 dBc, near the output ceiling, where model and transistors agree within 4 dB, and the datasheet marks THD at other amplitudes as model figures.
     - make model-sweeps (doc/model_runs.rst, section 4)

5 Open margins
==============

Two margins stay negative on the schematic, and neither is a row of the specification. M1 sits inside its 2% knee at every corner because the stack at ff_hot cannot hold both M1 in saturation and the 150 mV swing. A VBC that gives M1 37 mV of margin at ff_hot leaves a cascode margin of -63 mV (headroom bench with a third-width M1S). The sink's 2% knee is about 3.9 thermal voltages in weak inversion, which is 78 mV at -40 C and 120 mV at 85 C, so a ratiometric anode that meets reverse_bias at ss_cold stays below the knee at ss_hot. Both are recorded in doc/failures.rst.

6 Findings on the landed core
=============================

The core as it landed with three blocks drawn was simulated again with short decks outside the project, and section 11 of the plan was read against it. Each case below was shown again with the project's own benches, and the last column names the bench or run that covers it now. The figures are from ``signoff run signoff/coolbeam.toml`` in the clean-clone CI run of commit f961931, with all four blocks drawn and extracted, except those of R35 and R37, which come from ``signoff run signoff/coolbeam.toml`` of commit 2d135d8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32, R41
     - The open low branch puts Cf_l in series with the br-OUT coupling across Rf. The drawn network had 10.3 fF there, of which 9.6 fF lies between the interleaved columns of the transmission gate, and it acts as feedback capacitance beside Cf_h. Deleting it from the extracted netlist gave 99.5 MHz instead of 91.3 MHz at tt but 54.7 deg at ff_hot.
     - risks the stretch row
     - Cf_h, the br-OUT coupling and the resistor's own capacitance were set as one feedback capacitance from pm_high at ff_hot with 2 deg to spare (note 15 of doc/failures.rst). The switch straps moved to Metal3 (10.1 fF). Once the output shunt took over the damping (R33), Cf_h became the kit's smallest MIM (R46). pm_high is 57.8 deg at ff_hot and the largest high-range peaking 0.67 dB.
     - loop_high (pm_high) and ac_high (peaking_high) at every corner
   * - R33
     - Rf and Cf_h both take their high values at the slow corners, so pm_high ran from 59.7 deg at ff_hot to 74.9 deg at ss_cold and the high range from 75.6 MHz (ss_hot) to 101.6 MHz (ff_cold). Capacitance alone reaches about 85 MHz at ss_hot.
     - misses the stretch row
     - A shunt of 4.9 kOhm rppd and 5.4 pF MIM from OUT to VSS in the amplifier damps the loop by Rf over RX, a ratio of two rppd resistors, so the damping follows the loop's speed. M1 and M3 were then scaled by 1.2. The attempts are notes 23 and 26 of doc/failures.rst. pm_high runs from 57.8 deg to 66.4 deg, and the high range is 91.0 MHz at its worst corner (ss_hot), with 2.26 mW at tt.
     - ac_high (bw_high_stretch), loop_high (pm_high_corners), power (power_budget)
   * - R34
     - The anode follows the cathode at only 0.45 at 10 MHz, because the photocurrent itself flows through the follower's output resistance.
     - minor
     - Printed at every corner and watched. It is 0.46 to 0.51 with the output shunt.
     - ac_high (boot_ratio)
   * - R35
     - A ripple on VDD reached OUT - REF at -23.8 dB at 1 MHz and +9.0 dB at 90 MHz at tt with all four blocks drawn, because IN sits one Vsg under VDD, so OUT follows the supply through the photodiode capacitance and the loop's response, while the old diode-connected replica held REF flat. A ripple at the ADC clock's 100 MHz then reached every sample as a fixed error.
     - risks integration
     - REF now comes from a replica of the whole input loop: second instances of the amplifier and of the feedback network, switched with RANGE, closed through a replica photodiode in the bias block (RS, about 3.1 kOhm, in series with CR, 0.2 pF) and biased from a VBN filter of their own. The attempts are note 24 of doc/failures.rst. The least rejection over the corners is 24.95 dB up to 1 MHz and 8.07 dB up to 1 GHz in the high range (ff_hot_low), 41.8 dB and 10.2 dB in the low range, and 5 mV of ripple at 100 MHz leaves at most 1.55 mV of fixed error in OUT - REF (section 9 of the datasheet). The replica loop's margin is at least 64.9 deg, and pm_high stays at 58.7 deg at ff_hot.
     - psrr (psrr_high_low_frequency, psrr_high, psrr_low_low_frequency, psrr_low), psrr_tran (ripple_error_high, ripple_error_low), loop_ref and loop_ref_low (pm_reference, pm_reference_low), at every corner
   * - R36
     - Each analog configuration listed bias with no layout, so signoff held its row open as met on the schematic.
     - minor
     - The bias block is drawn (layout/bias.tcl) with replicas that repeat the amplifier's fingers and dummies at their ends, every analog configuration names all four layouts, and signoff/bias.toml holds pm_reference on the drawn core.
     - signoff/amplifier.toml, follower.toml, feedback.toml, bias.toml
   * - R37
     - The layout scripts defined their drawing helpers in three dialects, and the leaf schematics were parts lists joined by net labels, with no wires.
     - minor
     - One file of primitives, layout/primitives.tcl, is sourced by every script. The follower and feedback scripts gave the same GDS before and after (KLayout XOR). The four leaves are redrawn as wired schematics with the signal flowing from left to right and the supplies at the top and bottom. Each sheet was netlisted before and after with xschem, and the two netlists hold the same lines in the same order except the sch_path comment. A picture of each sheet is in doc/ (make schematic-pictures).
     - make layouts and make netlists, DRC and LVS in every analog configuration
   * - R43
     - With light, the photocurrent leaves the follower through the anode and IN falls with the amplifier's finite gain, so at ss_cold the reverse bias fell from 0.262 V in the dark to 0.249 V at 6 uA and 0.233 V at 30 uA.
     - risks a row
     - The anode divider went from 16 of 100 units to 2 of 19, after the attempts of note 22 of doc/failures.rst. At ss_cold the reverse bias is 0.280 V dark, 0.267 V at 6 uA and 0.251 V at 30 uA, with 4.3 mV of sink margin.
     - headroom (reverse_bias_full_high, reverse_bias_full_low, reverse_bias, sink_saturation)
   * - R44
     - The replica photodiode (RS and CR) is matched to the 0.5 pF bench junction. With the junction set to 1 pF or 2 pF by alter in the psrr deck at tt, the least high-range rejection up to 1 GHz fell to -1.9 dB and -7.7 dB, and up to 1 MHz to 21.8 dB and 16.2 dB.
     - limits the application
     - Stated in section 9 of the datasheet. The rows hold for the 0.5 pF photodiode of the specification, and another photodiode needs CR and RS sized again.
     - psrr at every corner with 0.5 pF; the other capacitances by hand at tt only
   * - R45
     - BOOT_DIS left the follower gate following IN at up to 0.86 at 60 MHz, because the PMOS hold passed VGB at its threshold.
     - blocks a function
     - Transmission gate, PMOS in a VGB well (note 25).
     - ac_high_noboot (hold_gate_10m, hold_gate_60m)
   * - R46
     - The 25 kOhm had no peaking capacitor of its own.
     - minor
     - Cf_h of the smallest MIM, RX 19 um (note 26).
     - tests/test_feedback_structure.py, loop_high, ac_high
   * - R47
     - Opening the hold leaves channel charge on the follower gate, so after BOOT_DIS returns to 0 ready rises 110 ns to 205 ns before OUT settles within 0.2 mV.
     - limits the application
     - Open (signoff/pending, boot_release_settling).
     - none in the project; a transient of the extracted core outside it
