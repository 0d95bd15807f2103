==============================================
coolbeam-frontend corners and range crossings
==============================================

1 Corners of the sign-off
=========================

Every row of signoff/coolbeam.toml is judged at the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold and ff_hot) and at one corner of the project's own, ff_hot_low (fast, 1.08 V, 85 C, low-resistance passives). The amplifier, the follower and the feedback network are simulated as extracted layouts, and the bias block as its schematic with wire loads. The offset rows take 30 fixed-seed mismatch samples at tt.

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

The run is ``make crossings``, which calls ``signoff sim crossings/crossings.toml BENCH`` for ac_high, ac_low, loop_high, loop_low, loop_ref, headroom, linearity and startup and writes build/crossings/BENCH.txt. It was made on 2026-12-22 with the circuit as it is now, and its figures are given in the following table. The amplifier, the follower and the feedback network were extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_high
     - ff_hot_wcs
     - Limit
   * - High-range bandwidth (MHz)
     - 94.7
     - 95.0
     - 80.7
     - 82.5
     - at least 60
   * - High-range transimpedance, ac_high (kOhm)
     - 22.19
     - 22.84
     - 27.91
     - 28.05
     - 21.25 to 28.75
   * - Low-range bandwidth (MHz)
     - 248.3
     - 239.5
     - 209.1
     - 215.3
     - at least 150
   * - Low-range transimpedance, ac_low (kOhm)
     - 2.202
     - 2.263
     - 2.791
     - 2.802
     - 2.125 to 2.875
   * - Phase margin, high range (deg)
     - 70.3
     - 63.0
     - 68.3
     - 67.6
     - at least 55
   * - Phase margin, low range (deg)
     - 69.2
     - 65.9
     - 68.1
     - 67.5
     - at least 55
   * - Phase margin, replica (deg)
     - 90.7
     - 89.0
     - 89.2
     - 88.6
     - at least 55
   * - Reverse bias IN - ANODE (V)
     - 0.264
     - 0.452
     - 0.514
     - 0.649
     - at least 0.25 at ss_cold
   * - Sink margin (mV)
     - 21.4
     - -57.9
     - -22.9
     - -19.7
     - at least 0 at ss_cold
   * - Cascode margin (mV)
     - 273.2
     - 31.7
     - 157.3
     - 13.2
     - at least 0 at ff_hot
   * - Low-range linearity spread (%)
     - 1.75
     - 1.02
     - 1.21
     - 0.37
     - at most 5
   * - Low-range switch share at 29 uA (%)
     - 2.20
     - 3.02
     - 2.58
     - 1.85
     - at most 3.33
   * - Start-up (us)
     - 1.00
     - 1.09
     - 1.14
     - 1.28
     - at most 20

Every row holds at every crossing. The sink margin is negative at the three hot crossings, as at ss_hot and ff_hot, because the sink's knee grows with the thermal voltage (doc/failures.rst, note 13). The sink row is stated at ss_cold, where ss_cold_bcs holds 21.4 mV. The high-range transimpedance at ff_hot_wcs, 28.05 kOhm, is the closest figure to its limit, 2.4% under 28.75 kOhm, because the rppd tolerance and its temperature coefficient add there.
