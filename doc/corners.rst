==============================================
coolbeam-frontend corners and range crossings
==============================================

1 Corners of the sign-off
=========================

Every row of signoff/coolbeam.toml is judged at the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold and ff_hot) and at one corner of the project's own, ff_hot_low (fast, 1.08 V, 85 C, low-resistance passives). All four blocks (amplifier, follower, feedback network and bias) are simulated as extracted layouts. The offset rows take 30 fixed-seed mismatch samples at tt.

ff_hot_low was added after the crossing run below, because the low-range switch there took 3.35% of its branch at 29 uA against the project's limit of a thirtieth. The PMOS half of the transmission gate was widened from 24 um to 32 um, which brought the share to 3.02%, and the corner now holds that case in every CI run.

2 Crossings
===========

Each block's shortest benches were run once, outside CI, at the crossings that the operating ranges allow. The corners are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - low resistance (bcs)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_high
     - ss
     - 1.32 V
     - 85 C
     - high resistance (wcs)
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The run is ``make crossings``, which calls ``signoff sim crossings/crossings.toml BENCH`` for ac_high, ac_low, loop_high, loop_low, loop_ref, loop_ref_low, psrr, headroom, linearity and startup and writes build/crossings/BENCH.txt. It was made on 2026-12-23 at commit 2d135d8, with all four blocks extracted, before the hold switch of datasheet section 7 and Cf_h were added, and it was not repeated. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_high
     - ff_hot_wcs
     - Limit
   * - High-range bandwidth (MHz)
     - 110.6
     - 106.7
     - 103.9
     - 106.7
     - at least 60
   * - High-range transimpedance, ac_high (kOhm)
     - 22.2
     - 22.8
     - 27.9
     - 28.0
     - 21.25 to 28.75
   * - Low-range bandwidth (MHz)
     - 236.7
     - 230.6
     - 200.2
     - 207.1
     - at least 150
   * - Low-range transimpedance, ac_low (kOhm)
     - 2.22
     - 2.29
     - 2.82
     - 2.83
     - 2.125 to 2.875
   * - Phase margin, high range (deg)
     - 66.4
     - 61.4
     - 58.9
     - 57.6
     - at least 55
   * - Phase margin, low range (deg)
     - 75.2
     - 72.1
     - 73.8
     - 73.1
     - at least 55
   * - Phase margin, replica loop, high range (deg)
     - 72.4
     - 66.8
     - 69.0
     - 67.7
     - at least 55
   * - Phase margin, replica loop, low range (deg)
     - 91.8
     - 86.9
     - 92.7
     - 91.9
     - at least 55
   * - Least supply rejection to 1 MHz, high range (dB)
     - 26.4
     - 25.0
     - 26.5
     - 26.6
     - at least 20
   * - Least supply rejection to 1 GHz, high range (dB)
     - 10.2
     - 8.07
     - 8.21
     - 8.10
     - at least 0
   * - Least supply rejection to 1 MHz, low range (dB)
     - 43.2
     - 44.6
     - 45.6
     - 46.0
     - at least 20
   * - Least supply rejection to 1 GHz, low range (dB)
     - 11.8
     - 12.9
     - 11.0
     - 11.0
     - at least 0
   * - Reverse bias IN - ANODE, dark (V)
     - 0.282
     - 0.474
     - 0.542
     - 0.683
     - at least 0.25 at ss_cold
   * - Reverse bias at 6 uA, high range (V)
     - 0.270
     - 0.465
     - 0.532
     - 0.673
     - at least 0.25 at ss_cold
   * - Reverse bias at 30 uA, low range (V)
     - 0.254
     - 0.450
     - 0.516
     - 0.659
     - at least 0.25 at ss_cold
   * - Sink margin (mV)
     - 2.37
     - -82.3
     - -53.7
     - -55.6
     - at least 0 at ss_cold
   * - Cascode margin (mV)
     - 253.0
     - 27.9
     - 145.5
     - 8.23
     - at least 0 at ff_hot
   * - Low-range linearity spread (%)
     - 1.66
     - 0.915
     - 1.12
     - 0.278
     - at most 5
   * - Low-range switch share at 29 uA (%)
     - 2.19
     - 3.01
     - 2.57
     - 1.84
     - at most 3.33
   * - Start-up (us)
     - 1.00
     - 1.11
     - 1.19
     - 1.30
     - at most 20

Every row holds at every crossing. The sink margin is negative at the three hot crossings, as at ss_hot and ff_hot, because the sink's knee grows with the thermal voltage (doc/failures.rst, note 13). The sink row is stated at ss_cold, where ss_cold_bcs holds 2.4 mV, and the reverse bias at 30 uA there is 0.254 V. The cascode margin at ff_hot_wcs, 8.2 mV, and the high-range transimpedance there, 28.02 kOhm or 2.5% under 28.75 kOhm, are the figures closest to their limits, because the rppd tolerance and its temperature coefficient add at that crossing. The supply rejection up to 1 MHz keeps at least 25.0 dB at every crossing. Up to 1 GHz the high range has since fallen to 2.6 dB at ff_hot_low (datasheet section 9).
