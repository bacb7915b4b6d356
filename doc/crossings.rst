Crossing runs
=============

These runs are of the **schematic**: the cells as transistors with estimated wire loads, no layout and no
extraction. They are not a sign-off and CI never runs them. Each bench runs once, with nominal devices, at the
four crossings of process, supply, temperature and passives that the specification's ranges allow beyond the
sign-off corners (tt, slow_cold, slow_hot, fast_hot):

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 14

   * - crossing
     - process
     - supply
     - temperature
     - res, cap and hbt
   * - ff_lowv_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -30 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -30 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The corners live in ``crossings/galpeak.toml``, which includes ``signoff/galpeak.toml`` and adds the four
``[[corner]]`` entries; ``--corner`` then runs every row of a bench at the crossings alone, including the rows
that the specification gives at tt only (power, function_typical, enc_typical_stretch), which stand here for
information and judge nothing.

Run
---

``make crossings`` at commit 9eae06b (cells of the second review), which runs::

    signoff validate crossings/galpeak.toml
    signoff sim crossings/galpeak.toml pulse linearity headroom noise zin loop power function overload \
        --corner ff_lowv_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 4 --out build/signoff/crossings

and, for the gain under mismatch at the crossing nearest the gain's maximum, at the same commit::

    signoff sim crossings/galpeak.toml pulse --corner ff_cold --samples 20 -j 4

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 16 10 10 10 10 22

   * - row
     - limit
     - ff_lowv_hot
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
     - at the crossings
   * - conversion_gain
     - >= 2.55 and <= 3.45 mV/fC
     - 3.01
     - 3.302
     - 2.916
     - 2.923
     - met
   * - peaking_time
     - >= 14 and <= 26 ns
     - 17.1
     - 16.04
     - 17.95
     - 21.37
     - met
   * - nonlinearity
     - <= 1 % FS
     - 0.1695
     - 0.07919
     - 0.03648
     - 0.1663
     - met
   * - output_low_margin
     - >= 0.1 V
     - 0.774
     - 0.9958
     - 0.7557
     - 1.015
     - met
   * - output_high_margin
     - >= 0.1 V
     - 0.1536
     - 0.1578
     - 0.1774
     - 0.1566
     - met
   * - stack_saturation
     - >= 0 mV
     - 37.65
     - 77.6
     - 69.32
     - 48.07
     - met
   * - enc
     - <= 2400 e- rms
     - 2160
     - 1653
     - 1811
     - 1994
     - met
   * - enc_typical_stretch
     - <= 1800 e- rms
     - 2160
     - 1653
     - 1811
     - 1994
     - given at tt only; over the tt limit at ff_lowv_hot, ss_cold_bcs, ff_hot_wcs (information)
   * - input_impedance
     - <= 250 ohm
     - 133
     - 112.5
     - 155.3
     - 127.5
     - met
   * - preamp_phase_margin_cdet0
     - >= 50 deg
     - 74.39
     - 68.18
     - 69.51
     - 70.17
     - met
   * - preamp_phase_margin_cdet47
     - >= 50 deg
     - 96.53
     - 95.7
     - 93.68
     - 96.29
     - met
   * - cascode_phase_margin
     - >= 50 deg
     - 58.11
     - 56.93
     - 53.13
     - 58.95
     - met
   * - shaper_phase_margin
     - >= 50 deg
     - 84.96
     - 80.87
     - 83.71
     - 79.28
     - met
   * - power
     - <= 5 mW
     - 4.839
     - 4.492
     - 2.577
     - 5.564
     - given at tt only; over the tt limit at ff_hot_wcs (information)
   * - function_typical
     - >= 2.55 and <= 3.45 mV/fC
     - 3.021
     - 3.318
     - 2.931
     - 2.93
     - given at tt only; inside the tt limit (information)
   * - function
     - >= 2.55 and <= 3.45 mV/fC
     - 3.021
     - 3.318
     - 2.931
     - 2.93
     - met
   * - startup
     - <= 10 us
     - 4.846
     - 4.802
     - 9.25
     - 5.808
     - met
   * - model_agreement
     - <= 3 %
     - not run
     - not run
     - not run
     - not run
     - no bench yet (model)
   * - overload_recovery_stretch
     - <= 1 % FS
     - 15.89
     - 17.05
     - 26.43
     - 12.46
     - stretch, not met
   * - output_high_margin_mismatch
     - >= 0.1 V
     - not run
     - not run
     - not run
     - not run
     - mismatch row, not run (nominal devices)
   * - output_low_margin_mismatch
     - >= 0.1 V
     - not run
     - not run
     - not run
     - not run
     - mismatch row, not run (nominal devices)
   * - nonlinearity_mismatch
     - <= 1 % FS
     - not run
     - not run
     - not run
     - not run
     - mismatch row, not run (nominal devices)
   * - conversion_gain_mismatch
     - >= 2.55 and <= 3.45 mV/fC
     - not run
     - 3.271 to 3.335
     - not run
     - not run
     - met at ff_cold, 20 samples (second run below)
   * - stack_saturation_mismatch
     - >= 0 mV
     - not run
     - not run
     - not run
     - not run
     - mismatch row, not run (nominal devices)
   * - regulation_saturation
     - >= 0 mV
     - 96.63
     - 178.4
     - 222.3
     - 123.5
     - met
   * - replica_tracking
     - <= 10 mV
     - 2.43
     - 1.371
     - 1.281
     - 1.106
     - met
   * - pulse_tail
     - <= 1 %
     - 0.229
     - 0.2924
     - 0.5162
     - 0.601
     - met

What the table says
-------------------

- Every row that holds at every corner holds at the four crossings, on the schematic. Nothing failed, and no
  block stopped working at a crossing.
- **Power is 5.56 mW at ff_hot_wcs**, over the 5 mW that the specification gives at typical. It is not a
  failure of the specification, which gives power at tt (3.94 mW), but it is said here plainly: at ff, 1.32 V
  and 85 C the channel draws 4.2 mA.
- The stretch rows miss at the crossings as they miss at the corners: ENC over 1800 e- (a tt figure) and the
  overload residual of 12 to 26 % after 1 pC.
- **Start-up is 9.25 us at ss_cold_bcs**, 0.75 us inside the limit and the nearest of any corner. The supply
  current settles last: when the preamplifier bias's filter switches release, near 4.5 us, splitgate sits 14 to
  16 mV from its final value and then settles through its filter over about 4 us. The larger reference core of
  the second review added about 0.5 us there (8.7 us before it).
- The follower's current source keeps 10 mV of Vds - Vdsat at ff_lowv_hot (headroom bench, not a row), and the
  preamplifier stack 38 mV; both are thin but positive.
- The gain with mismatch at ff_cold runs from 3.271 to 3.335 mV/fC over 20 samples (sigma 0.48 %), 3.3 %
  under the maximum at its highest.

Before the second review
------------------------

The pulse bench at the crossings with the cells of f0eb434 (before the second review; the tail figure taken with
the later ``benches/measure.py``, same command) gave 3.37 mV/fC at ff_cold, 2.3 % under the maximum, and a tail
of 2.26 % at ff_hot_wcs, the largest of any corner or crossing:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14

   * - figure
     - ff_lowv_hot
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
   * - gain (mV/fC), f0eb434
     - 3.072
     - 3.373
     - 2.938
     - 2.992
   * - tail (%), f0eb434
     - 0.77
     - 0.36
     - 0.22
     - 2.26
   * - gain (mV/fC), 9eae06b
     - 3.010
     - 3.302
     - 2.916
     - 2.923
   * - tail (%), 9eae06b
     - 0.23
     - 0.29
     - 0.52
     - 0.60
