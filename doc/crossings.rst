Crossed corners
===============

The locked corners (tt, ss_cold, ss_hot, ff_hot) pair slow transistors with slow passives and a low
supply. The specification's ranges allow other pairings, so each block's shortest benches were also run
once, outside CI, at the crossings below with ``make crossings`` (``signoff/crossings/crossings.toml``,
schematic blocks, logs in ``build/crossings``). The figures here were read from that run of commit
5b72be0, and the sampler's rows from a run of its three benches on commit 36acac2, labelled by reading
each log.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temp
     - res, cap
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_hot_high
     - ss
     - 1.32 V
     - 125 C
     - wcs
   * - ss_cold_fast_passives
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_slow_passives
     - ff
     - 1.32 V
     - 125 C
     - wcs
   * - sf, fs
     - sf, fs
     - 1.20 V
     - 27 C
     - typ

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure (bound)
     - ff_hot_low
     - ff_cold
     - ss_hot_high
     - ss_cold_fast_passives
     - ff_hot_slow_passives
     - sf
     - fs
   * - dac_weights, full_scale_dev_pct (1)
     - 0.43
     - 0.67
     - 0.14
     - 0.19
     - 0.01
     - 0.28
     - 0.10
   * - dac_weights, redundancy_lsb (1)
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
   * - dac_op, margin_min_mv (50)
     - 50.7
     - 149
     - 68.0
     - 67.6
     - 106
     - 108
     - 122
   * - dac_op, x_max_v (0.58)
     - 0.496
     - 0.517
     - 0.526
     - **0.589**
     - 0.487
     - 0.515
     - 0.545
   * - dac_noise, dac_noise_uv (90)
     - 127.6
     - 124.3
     - 139.3
     - 123.4
     - 138.0
     - 131.3
     - 131.4
   * - sampler_track, track_error_uv
     - 15.3
     - 18.7
     - 4.7
     - 4.9
     - 10.9
     - 4.9
     - 4.1
   * - sampler_stress, max_stress_v (1.65)
     - 1.37
     - 1.58
     - 1.61
     - 1.38
     - 1.60
     - 1.50
     - 1.49
   * - sampler_stress, leak_input_na (0.34)
     - 0.325
     - 0.000
     - 0.006
     - 0.001
     - 0.270
     - 0.000
     - 0.001
   * - sampler_sine, sndr_db (70)
     - 78.6
     - 85.5
     - 83.2
     - 73.9
     - 84.5
     - 80.9
     - 81.7
   * - preamp_op, gain_min (5)
     - **4.95**
     - 7.46
     - 6.00
     - 7.94
     - **4.92**
     - 6.60
     - 7.17
   * - preamp_op, margin_min_mv (0)
     - 10.5
     - 94.5
     - 65.0
     - 1.6
     - **-9.1**
     - 56.0
     - 109
   * - preamp_op, bw_min_mhz
     - 40.9
     - 42.7
     - 33.5
     - 39.2
     - 34.4
     - 36.1
     - 36.8
   * - latch_hold, hold_ok and resolve_ns
     - 1, 1.74
     - 1, 1.16
     - 1, 2.14
     - 1, 3.77
     - 1, 1.30
     - 1, 1.89
     - 1, 2.24
   * - trial_settle, least margin to the guard in LSB (0)
     - 0.37
     - 0.39
     - 0.23
     - 0.36
     - 0.25
     - 0.29
     - 0.30
   * - comparator_noise, noise_uv (100)
     - 91.9
     - 56.4
     - 83.8
     - 53.9
     - 90.4
     - 66.7
     - 65.4

The redundancy figure is the nominal sample's, which has no mismatch. The DAC-node noise misses its
90 uV at every crossing, as it does at the locked corners.

Misses
------

Three crossings break a bound that holds at the locked corners. None is mended yet, and each stands in
``signoff/pending``.

- ff_hot_low and ff_hot_slow_passives: the preamp's gain falls to 4.95 and 4.92 at a 0.06 V input,
  and at ff_hot_slow_passives a device sits 9 mV into triode there. The gain at the bottom of the range
  is lowest with fast, hot transistors (5.09 at ff_hot), and a low supply or a high load resistance
  takes the last percent. 0.06 V lies below the input range (0.1 V) and covers the offset and the
  DAC's pedestal, so conversions of the input range are not affected.
- ss_cold_fast_passives: the highest X node of the DAC reaches 0.589 V with VDAC held at 0.44 V,
  above the 0.58 V at which the cascode below it starts to lose saturation. The fast resistor corner
  raises IBIAS by its resistor's spread, and the steering switch then carries more current with the
  same slow threshold.
