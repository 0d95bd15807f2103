===============================
coolbeam-frontend model and fit
===============================

1 Design
========

The behavioural model is one Verilog-A module, model/coolbeam_frontend.va, compiled by OpenVAF to build/model/coolbeam_frontend.osdi (``make model``). It has the pins of coolbeam_frontend, so the testbed of the transistor benches runs it unchanged, with the photodiode bench model and 1 pF on OUT and REF. Every parameter is given on the instance.

PD_K and PD_A are held at their dark levels through 1 Ohm each. The photocurrent is read from the drop at PD_K, and the junction sees almost no signal, as it does with the bootstrap. Each range filters the photocurrent through two poles, written as ``y''/w0^2 + y'/(w0 q) + y = tz iph`` on two internal nodes with ddt. OUT is REF plus a dark offset plus a polynomial of the filtered current (``tz i + a2 i^2 + a3 i^3``), and a soft minimum with a ceiling holds OUT below the level where the transistors stop. RANGE blends the two ranges through a tanh of 20 mV width about VDD/2, so a range change is continuous. REF is a fixed level.

The pins are given in the following table.

========  =========================================================
Pin       Model
========  =========================================================
PD_K      dark input level vin through r_in, photocurrent sense
PD_A      dark anode level vanode through r_in
OUT       vref + offset + polynomial with ceiling, through r_out
REF       vref through r_out
RANGE     selects the range, 1 for high, smooth about VDD/2
VDD, VSS  fixed dark supply current idd
IBIAS     60 kOhm to VSS
BOOT_DIS  not used, the model covers the bootstrap-on mode only
========  =========================================================

2 Fit
=====

model/bench.py runs three block benches (benches/model) on transistors at the corner that signoff gives, in each range, and fits the parameters with model/fit.py. The benches are given in the following table.

================  ==============================================================  =================================
Bench             Set-up                                                          Result
================  ==============================================================  =================================
dc_transfer       whole front end, .dc of the photocurrent until OUT stops        dark levels, tz, a2, a3, ceiling
amplifier_open    bias, amplifier, feedback, 1 pF on OUT; gate and feedback       forward gain H = OUT/IN
                  input end driven together at the dark input level
input_admittance  IN and OUT held at dark levels; IN driven, then OUT, then a     Y11, Y12, anode return a
                  current into the anode with the photodiode and follower on IN
================  ==============================================================  =================================

The polynomial is fitted from dark to full scale (6 uA and 30 uA), and the ceiling and its knee over the whole sweep with the polynomial fixed. The closed loop follows from the blocks as ``Z = -H (1 - a) / (Y11 + Y12 H)``, which is exact for the linear loop. The anode return a is needed because the photocurrent leaves IN and enters the anode, which the follower drives, so part of it comes back to IN through the junction. Without it the loop made from the blocks lagged the transistors by 7 degrees at 100 MHz and put the low-range bandwidth 9% high.

The two poles are fitted to ``|Z|`` from 1 MHz (above the bootstrap's high-pass corner) to 1.5 times the -3 dB frequency of Z. The fit is linear in ``1/|Z|^2`` and fails when it misses ``|Z|`` by more than 5% anywhere in that band. The magnitude is fitted because the excess phase of the loop has no place in two poles. The fit never reads the ac_high and ac_low responses. The model bench runs their set-up afterwards, on transistors and on the model, and prints the error of the model's bandwidth.

The model bench is the command bench ``model`` of signoff/coolbeam.toml. It takes about 8 s of one core at a corner. It fails when any ngspice run reports an error, when a record is missing or garbled, when a fit refuses its data, or when the header does not match the corner.

3 Results
=========

The bandwidth error of the model against the transistors, from ``signoff sim signoff/coolbeam.toml model --corner NAME`` on 2026-12-22, is given in the following table. Only tt is judged (rows model_bw_high and model_bw_low). The amplifier, follower and feedback network were extracted and the bias block was a schematic.

==========  =================  ==========  ================  =========
Corner      High, transistors  High error  Low, transistors  Low error
==========  =================  ==========  ================  =========
tt          88.5 MHz           +0.74 %     230.7 MHz         +0.20 %
ss_cold     76.6 MHz           +0.90 %     213.3 MHz         +0.50 %
ff_hot      99.3 MHz           +0.65 %     249.7 MHz         +0.18 %
ff_hot_low  95.0 MHz           +0.68 %     239.5 MHz         +0.24 %
==========  =================  ==========  ================  =========

The THD and dynamic-range sweeps on the model, with the transistor runs that check them, are recorded in doc/model_runs.rst, and doc/model_thd.png plots THD against amplitude at 4 MHz.

4 Limits of the model
=====================

The nonlinearity is static, so the model's THD does not change with frequency. On transistors the high-range THD at full scale rises with frequency (doc/model_runs.rst, section 4), because the loop gain that suppresses the amplifier's distortion falls. In the high range the transfer of the transistors is so straight up to full scale that the knee of the ceiling, not the polynomial, sets the model's THD there, and the model matches the transistors at 4 MHz but not at 1 MHz or 10 MHz. The model therefore gives the amplitude where THD reaches -40 dBc, which lies near the ceiling, better than the THD at small amplitudes. In the low range the curvature of the switch dominates, and model and transistors agree within 2.4 dB at every point that was compared.

The model has no noise, no bootstrap-off mode and no dependence on supply or temperature. Its parameters hold at the corner where they were fitted. The diffusion tail belongs to the photodiode bench model and is not part of the front end.
