=============================
coolbeam-frontend datasheet
=============================

1 Description
=============

coolbeam-frontend is a transimpedance receiver for an on-chip 650 nm photodiode. It drives the 1 pF input of the microcontroller's ADC directly and gives the ADC its reference level on a second output. Two ranges, 25 kOhm and 2.5 kOhm, are selected by a pin. A source follower drives the photodiode anode with a copy of the input signal, so the junction capacitance is largely removed from the input node, and the high range reaches 90 MHz at every corner with a 0.5 pF photodiode. The IP is built on IHP SG13G2 with sg13_lv devices.

The analog part is one PMOS-input cascoded gain stage with rppd feedback, the bootstrap follower, a bias block, and a replica of the whole input loop that sets REF, so that a supply ripple reaches OUT and REF alike and cancels in OUT - REF. A shunt of rppd and MIM from OUT to VSS damps the loop, so the phase margin of the high range stays between 57.8 deg and 66.4 deg over the corners. Each range has a cap_cmim peaking capacitor across its resistor. The one across the 25 kOhm, Cf_h, is the kit's smallest MIM (about 2.2 fF), because the product of Rf and Cf_h rises by about 20% at the slow corners, where more capacitance overdamps the loop and costs bandwidth. The range-control logic range_ctrl synchronises the range and bootstrap requests to the ADC clock and withholds ready for a fixed count after each change.

Every figure below is marked by what produced it:

* extraction: all four blocks (amplifier, follower, feedback network and bias) extracted from their layouts;
* schematic: every block as a schematic with junction areas and estimated wire loads;
* model: the Verilog-A model, model/coolbeam_frontend.va, with parameters fitted from transistor block benches;
* RTL or routed layout: range_ctrl in Icarus, or after the OpenROAD flow.

2 Pins
======

The pins of the analog top level, coolbeam_frontend, are given in the following table.

========  =========  ==========================================================
Pin       Direction  Function
========  =========  ==========================================================
VDD       supply     1.08 V to 1.32 V
VSS       supply     ground
IBIAS     input      bench current, 10 uA into the pin
PD_K      input      photodiode cathode, amplifier input IN
PD_A      output     photodiode anode, follower output
OUT       output     signal to the ADC input (1 pF)
REF       output     dark level, to the ADC reference input (1 pF)
RANGE     input      1 selects 25 kOhm, 0 selects 2.5 kOhm (CMOS at VDD)
BOOT_DIS  input      1 holds the follower gate at its DC level
========  =========  ==========================================================

The pins of range_ctrl (rtl/range_ctrl.sv) are given in the following table. Its range and boot_dis outputs drive RANGE and BOOT_DIS.

============  =========  =====================================================
Pin           Direction  Function
============  =========  =====================================================
clk           input      ADC clock, 100 MHz
rst_n         input      asynchronous reset, active low
range_req     input      requested range, asynchronous to clk
boot_dis_req  input      requested bootstrap hold, asynchronous to clk
range         output     to RANGE, 1 after reset
boot_dis      output     to BOOT_DIS, 0 after reset
ready         output     1 once the count after a change has run (section 5); the ADC discards samples otherwise
============  =========  =====================================================

3 Operating conditions
======================

The operating conditions are given in the following table.

====================  =============================================================================================================================
Quantity              Range
====================  =============================================================================================================================
Supply                1.08 V to 1.32 V
Temperature           -40 C to 85 C
Bench current         10 uA. A higher current lowers the reverse bias at slow, cold and 1.08 V; with 11 uA it falls below 0.25 V in the low range at 30 uA.
Photodiode            0.5 pF junction, 650 nm
Photocurrent          0 to 6 uA (high range), 0 to 30 uA (low range)
Load on OUT and REF   1 pF each
Clock of range_ctrl   100 MHz
====================  =============================================================================================================================

The sign-off corners combine slow and fast process at 1.08 V and 1.32 V with -40 C and 85 C, slow process taking the high-resistance, high-capacitance passives (doc/corners.rst). A sixth corner, ff_hot_low, is fast and hot at 1.08 V. A 30-sample fixed-seed mismatch run at typical gives the offset rows.

4 Performance
=============

.. include:: datasheet_rows.rst

The pictures and curves of this datasheet were made at commit 3b135af by ``make pictures`` and ``make curves``, each from the bench named beside it. The transimpedance against frequency at tt, ss_hot and ff_hot, from the AC benches with the bootstrap on and held, is plotted below (extraction, ``make pictures``).

.. image:: transimpedance.png

The high-range bandwidth against the photodiode's junction capacitance, from 0.25 pF to 2 pF, is plotted below for tt and ss_hot, the slowest corner (bw_photodiode, ``make curves``, extraction). The bandwidth falls from 124 MHz at 0.25 pF to 49 MHz at 2 pF at tt, and from 109 MHz to 42 MHz at ss_hot. The 60 MHz of the bandwidth row holds up to 1.5 pF at tt and up to 1 pF at ss_hot, where 1.25 pF gives 58.8 MHz.

.. image:: bandwidth_photodiode.png

The input-referred noise density of both ranges at tt is plotted below, at OUT and, for the high range, at OUT - REF as the ADC converts it (noise_high and noise_low, ``make curves``, extraction). The replica loop that drives REF adds its own noise, so the high range's integrated noise from 1 kHz to 60 MHz is 9.8 nA to 13.1 nA at OUT - REF against at most 10.1 nA at OUT (rows noise_high and noise_high_difference).

.. image:: noise_density.png

5 Range switching
=================

A range change switches only the low-range branch, so the loop stays closed and OUT moves to its new level as a step of the closed-loop response. range_ctrl passes each request through a two-flop synchroniser, so RANGE follows range_req two to three clock edges after the request. On the edge that changes range or boot_dis, ready falls, and it rises again 32 clock periods (320 ns at 100 MHz) later. Reset is asserted at once and released through a two-flop synchroniser, and it starts the same count, with range at 1 and boot_dis at 0, so ready rises 34 clock periods after rst_n. The count does not cover the analog start-up, which takes up to 1.17 us (startup row, limit 20 us), so rst_n must stay asserted until 20 us after the supply and the bench current are on.

The count comes from the chain bench at ss_hot, the slowest corner, where OUT reached 0.2 mV of its new level 156 ns after the RANGE edge from the low to the high range, and 133 ns after the edge from the high to the low range, with 4 uA of light (signoff run of signoff/coolbeam.toml at commit 3b135af). The 320 ns of the count are 2.0 times the slower of the two. The count is sized from a change with 4 uA of light. A change to the low range made with 29 uA of light fails: ready rises before OUT and OUT - REF have settled within 0.2 mV at tt, ss_cold and ss_hot. REF switches range with its replica loop, so its step partly cancels OUT's, and OUT - REF settles within 0.2 mV in 138 ns and 107 ns at ss_hot (``signoff sim signoff/coolbeam.toml chain --corner ss_hot``). The chain bench runs range_ctrl in Icarus through d_cosim at every corner and holds ready_margin, the time from the later of OUT and OUT - REF settling to ready, at zero or more (table in section 4).

6 Output level and swing
========================

OUT sits at the dark level in the dark and rises with photocurrent, by 150 mV at the high range's full scale of 6 uA and by 75 mV at the low range's full scale of 30 uA. REF is the dark level of a replica of the whole input loop (section 9), and the ADC converts OUT against it. The difference in the dark is the offset row, which holds within 15 mV untrimmed in a 30-sample mismatch run. The offset figures in section 4 come from that run with the four blocks extracted. The same run of the schematic is not reported. The cascode row states how far above dark OUT plus 150 mV the gain stage keeps its gain at fast, hot and 1.32 V, the corner where the swing is tightest.

7 Bootstrap disabled
====================

With BOOT_DIS at 1 a transmission gate ties the follower's gate to VGB, its DC level, so the anode no longer follows IN and nearly the whole junction capacitance loads the input. The PMOS of the gate sits in an n-well of its own at VGB, because with its bulk at VDD the body effect would leave it near its threshold at the 0.43 V to 0.59 V it passes. The gate then moves by at most 0.106 of the IN swing at 10 MHz and 0.154 at 60 MHz, both at ss_cold (rows hold_gate_10m and hold_gate_60m, limit 0.2, section 4). Most of that residue is VGB itself, which follows IN through Cc against its 2.4 pF decoupling. The anode moves by 0.12 to 0.16 of IN at 10 MHz (boot_ratio of ac_high_noboot), partly because the photocurrent itself leaves through the follower's output resistance.

The loop stays stable with more margin, and the bandwidth falls to 50.0 MHz to 69.3 MHz in the high range and 139.6 MHz to 196.8 MHz in the low range over the corners. The bandwidth, peaking and phase margin of both ranges with the bootstrap disabled are in section 4 and in the plot there. The gate is held at its own DC level, so a change of BOOT_DIS causes no DC step. Opening the switch leaves part of its channel charge on the gate, so after BOOT_DIS returns to 0, ready rises before OUT and OUT - REF have settled within 0.2 mV, at tt, ss_cold, ss_hot and ff_hot with 4 uA of light.

8 Distortion and dynamic range
==============================

THD at 4 MHz with 6 uA peak-to-peak on a 3 uA mean is the thd_high row (extraction, section 4). THD against amplitude and frequency in both ranges, and the dynamic range, come from the behavioural model with its parameters fitted at tt (``make model-sweeps``, doc/model_runs.rst). The dynamic range of each range runs from the input-referred noise (1 kHz to 60 MHz, noise_high and noise_low at tt, extraction) to the rms photocurrent of the sine whose THD on the model reaches -40 dBc at 4 MHz. The figures of the run on 2026-12-23 are given in the following table.

=====  ==============  ====================  ==================
Range  Noise (nA rms)  rms at -40 dBc (uA)   Dynamic range (dB)
=====  ==============  ====================  ==================
high   8.8             5.83                  56.4
low    35.8            48.7                  62.7
=====  ==============  ====================  ==================

The model's nonlinearity is static, so its THD does not change with frequency, while on transistors the high-range THD at full scale is -79.6 dBc at 1 MHz and -60.3 dBc at 10 MHz against the model's -71.9 dBc (doc/model_runs.rst, section 4). The amplitude at -40 dBc lies near the output ceiling, where model and transistors agree within 4 dB. THD against amplitude at 4 MHz is plotted below (model, with transistor points, model/plot_thd.py).

.. image:: model_thd.png

9 Supply rejection
==================

IN sits one Vsg under VDD, so a ripple on VDD moves IN, drives a current through the photodiode capacitance and appears at OUT, raised by Rf times that capacitance within the loop's bandwidth. REF therefore comes from a replica of the whole input loop: a second instance of the amplifier and of the feedback network, switched with RANGE like the main ones, whose input is closed through a replica photodiode in the bias block (3.1 kOhm of rppd in series with 0.2 pF of MIM). The series resistor stands for the follower's output resistance in the path of the real junction. REF follows the supply as OUT does, and the ripple cancels in OUT - REF, the difference that the ADC converts. The replica loop's load bias has a filter of its own, so it does not load the main loop's VBN. Its phase margin is at least 63.9 deg in the high range and 85.5 deg in the low range (rows pm_reference and pm_reference_low), and its current brings the supply power to 2.26 mW at tt.

The psrr bench drives an AC ripple on VDD with the photodiode and the bench current as in the other benches, in the dark and at half scale (3 uA in the high range, 15 uA in the low range), and reads OUT - REF. The least rejection over the corners and both light levels is given in the following table (rows psrr_high_low_frequency, psrr_high, psrr_low_low_frequency and psrr_low, extraction). The diode-connected replica of the earlier core gave 23.8 dB at 1 MHz and -9.0 dB at 90 MHz at tt (doc/failures.rst, note 24).

=====  =====================  =====================  ===========
Range  Least to 1 MHz (dB)    Least to 1 GHz (dB)    Limit (dB)
=====  =====================  =====================  ===========
high   25.20 (ff_hot_low)     2.60 (ff_hot_low)      20 and 0
low    42.10 (ss_hot)         9.16 (ss_cold)         20 and 0
=====  =====================  =====================  ===========

The replica photodiode is matched to the 0.5 pF junction of the bench photodiode, so the cancellation holds for that capacitance only. The psrr deck at tt of commit a836cdf, with the bench junction set by alter, gave a least high-range rejection up to 1 GHz of 1.9 dB at 0.25 pF, -1.9 dB at 1 pF and -7.7 dB at 2 pF, and up to 1 MHz of 29.8 dB, 21.8 dB and 16.2 dB. RS and CR were sized to the input admittance before the hold switch of section 7 added capacitance on the follower gate, and were not sized again, which leaves 2.6 dB of high-range rejection up to 1 GHz at ff_hot_low. A photodiode other than 0.5 pF needs CR and RS sized again to its bootstrapped capacitance.

A ripple drawn by the ADC's own clock is locked to the sampling instant, so it becomes a fixed error in every sample. The psrr_tran bench puts 5 mV at 100 MHz on VDD, reads OUT - REF at 16 phases of the ripple, each averaged over 10 periods, and gives the largest departure from the mean. It is 1.60 mV to 3.17 mV in the high range and 0.50 mV to 0.72 mV in the low range over the corners (rows ripple_error_high and ripple_error_low, extraction). The transfer from VDD to OUT - REF in the dark at tt, ss_hot and ff_hot is plotted below (psrr, ``make curves``, extraction).

.. image:: psrr.png

10 Optical link
===============

For short optical links the high range takes a PRBS7 photocurrent between 0.5 uA and 5.5 uA with 1 ns edges, written as a PWL source by scripts/prbs.py (seed 90), at 50 Mb/s and 100 Mb/s. Each bench runs two periods of the pattern with the diffusion share at 0.3 and at 0, and scripts/eye.py drops the first period. It samples every bit of the second period over one bit that starts 3 ns after the light edge, about the high range's group delay, and gives the opening at the best phase as (lowest one - highest zero) over the mean swing. The openings at every corner are given in the following table (``make link``, doc/link_runs.txt, extraction). CI runs the two benches at tt (rows eye_50m_diffusion to eye_100m_drift).

============  ====================  ==================  =====================  ===================
Corner        50 Mb/s, share 0.3    50 Mb/s, share 0    100 Mb/s, share 0.3    100 Mb/s, share 0
============  ====================  ==================  =====================  ===================
tt            0.780                 0.986               0.791                  0.964
ss_cold       0.778                 0.985               0.768                  0.968
ss_hot        0.773                 0.983               0.795                  0.958
ff_cold       0.784                 0.989               0.784                  0.986
ff_hot        0.782                 0.987               0.795                  0.975
ff_hot_low    0.780                 0.986               0.792                  0.962
============  ====================  ==================  =====================  ===================

The diffusion tail of the photodiode, not the front end, sets most of the closure. With the drift path alone the eye stays above 0.95 at 100 Mb/s at every corner, while a diffusion share of 0.3 closes it to about 0.78 at both rates, because the slow share settles over many bits at its 5 MHz pole. The eye at 100 Mb/s at tt is plotted below (link_100m, ``make curves``, extraction).

.. image:: eye_100m.png

11 Behavioural model
====================

model/coolbeam_frontend.va is a Verilog-A model for OpenVAF with the pins of coolbeam_frontend. Each range has a midband transimpedance, two poles and a polynomial up to the cubic term under a soft output ceiling, RANGE blends the two ranges, and REF is the dark level. The model bench fits its parameters from transistor block benches at the corner where it runs (amplifier open-loop response, input admittance with the bootstrap, and the DC transfer) and compares its bandwidth with the transistors on the ac_high and ac_low set-up. The rows model_bw_high and model_bw_low hold the error within 10% at tt (section 4, source model and extraction). The model has no noise, no bootstrap-off mode and no dependence on supply or temperature (doc/model.rst).

12 Layout and schematics
========================

The amplifier, the follower, the feedback network and the bias block are drawn by Magic Tcl scripts with the kit's device generators, which share one file of drawing primitives (layout/primitives.tcl), and pass DRC and LVS in every CI run. The replica loop is a second instance of the drawn amplifier and feedback network, so it carries their extracted parasitics exactly. The cascode replica in the bias block repeats the finger width, length and orientation of the amplifier's devices, with a dummy finger at each end. range_ctrl goes through the stock OpenROAD flow with no routing violation and positive slack at both corners with a 5% derate (doc/flow.rst). The pictures below are made by scripts/layout_png.py (make pictures).

.. image:: amplifier_layout.png

.. image:: follower_layout.png

.. image:: feedback_layout.png

.. image:: bias_layout.png

The four leaves are xschem schematics with the signal flowing from left to right, pictured below (make schematic-pictures).

.. image:: amplifier_schematic.png

.. image:: feedback_schematic.png

.. image:: follower_schematic.png

.. image:: bias_schematic.png
