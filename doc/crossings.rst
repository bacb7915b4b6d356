Crossing runs
=============

Each bench runs once, with nominal devices, at the four crossings of process, supply, temperature and passives
that the specification's ranges allow beyond the sign-off corners (tt, slow_cold, slow_hot, fast_hot). These runs
are not a sign-off and CI never runs them. The corners live in ``crossings/galpeak.toml``, which includes
``signoff/galpeak.toml`` and adds four ``[[corner]]`` entries. ``--corner`` then runs every row of a bench at the
crossings alone, including the rows that the specification gives at tt only (power, function_typical,
enc_typical_stretch), which stand here for information and judge nothing.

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


Every leaf drawn
----------------

These runs simulate the channel with every leaf drawn and extracted for capacitance, each leaf's parallel fingers
merged as signoff/galpeak.toml simulates them, with the function bench's sags and slow ramp-down, the watch on
the split filter, the baseline's drop on vddo and the skew bench.

Run
~~~

``make crossings`` at commit d6049fe: every bench once at each crossing with nominal devices on 4 cores, then the
20 gain seeds at ff_cold. Both took 7 minutes together on an otherwise idle machine (26 CPU minutes).

Figures
~~~~~~~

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
     - 3.047
     - 3.358
     - 2.972
     - 2.961
     - met
   * - peaking_time
     - >= 14 and <= 26 ns
     - 18.01
     - 17.01
     - 19
     - 22.35
     - met
   * - nonlinearity
     - <= 1 % FS
     - 0.1276
     - 0.06676
     - 0.02973
     - 0.1482
     - met
   * - output_low_margin
     - >= 0.1 V
     - 0.751
     - 0.9794
     - 0.7407
     - 0.9929
     - met
   * - output_high_margin
     - >= 0.1 V
     - 0.1751
     - 0.1715
     - 0.1897
     - 0.1775
     - met
   * - stack_saturation
     - >= 0 mV
     - 56.15
     - 68.4
     - 51.53
     - 62.92
     - met
   * - enc
     - <= 2400 e- rms
     - 2207
     - 1678
     - 1835
     - 2029
     - met
   * - enc_typical_stretch
     - <= 1800 e- rms
     - 2207
     - 1678
     - 1835
     - 2029
     - stretch, not met
   * - input_impedance
     - <= 250 ohm
     - 136.7
     - 117.3
     - 159.9
     - 132.4
     - met
   * - preamp_phase_margin_cdet0
     - >= 50 deg
     - 74.55
     - 69.81
     - 68.31
     - 71.49
     - met
   * - preamp_phase_margin_cdet47
     - >= 50 deg
     - 96.53
     - 94.81
     - 93.31
     - 95.58
     - met
   * - cascode_phase_margin
     - >= 50 deg
     - 68.52
     - 63.88
     - 61.67
     - 66.01
     - met
   * - shaper_phase_margin
     - >= 50 deg
     - 91.5
     - 87.55
     - 87.7
     - 86.71
     - met
   * - power
     - <= 5 mW
     - 5.331
     - 4.921
     - 2.818
     - 6.128
     - over, judges nothing here
   * - function_typical
     - >= 2.55 and <= 3.45 mV/fC
     - 3.046
     - 3.356
     - 2.971
     - 2.962
     - met
   * - function
     - >= 2.55 and <= 3.45 mV/fC
     - 3.046
     - 3.356
     - 2.971
     - 2.962
     - met
   * - startup
     - <= 10 us
     - 4.846
     - 4.841
     - 6.752
     - 6.373
     - met
   * - model_agreement
     - <= 3 %
     - 0.5165
     - 0.2882
     - 0.3536
     - 0.4113
     - met
   * - overload_recovery_stretch
     - <= 1 % FS
     - 1.716
     - 7.54
     - 15.82
     - 1.984
     - stretch, not met
   * - regulation_saturation
     - >= 0 mV
     - 56.15
     - 146.8
     - 163.4
     - 75.92
     - met
   * - replica_tracking
     - <= 10 mV
     - 3.143
     - 0.6656
     - 2.436
     - 0.3857
     - met
   * - ota_tail_saturation
     - >= 0 mV
     - 137
     - 299.2
     - 104
     - 280.7
     - met
   * - follower_source_saturation
     - >= 0 mV
     - 31.67
     - 72.68
     - 94.05
     - 36.68
     - met
   * - replica_phase_margin
     - >= 50 deg
     - 65.73
     - 63.68
     - 63.48
     - 68.36
     - met
   * - pulse_tail
     - <= 1 %
     - 0.2186
     - 0.2768
     - 0.5001
     - 0.4712
     - met
   * - supply_rejection
     - >= 20 dB
     - 0.5027
     - 2.119
     - 2.098
     - 3.11
     - missed, pending
   * - model_enc
     - <= 2400 e- rms
     - 2218
     - 1694
     - 1839
     - 2059
     - met
   * - model_nonlinearity
     - <= 1 % FS
     - 0.1023
     - 0.05122
     - 0.02739
     - 0.09162
     - met
   * - package_gain_shift
     - <= 0.5 %
     - 0.8048
     - 0.6697
     - 0.6372
     - 0.547
     - missed, pending
   * - package_crosstalk
     - <= 1 %
     - 0.7579
     - 0.8043
     - 0.654
     - 0.5141
     - met
   * - skew_output_margin
     - >= 0.1 V
     - 0.177
     - 0.1698
     - 0.1916
     - 0.1756
     - met
   * - skew_nonlinearity
     - <= 1 % FS
     - 0.2963
     - 0.0724
     - 0.03238
     - 0.287
     - met

What the table says
~~~~~~~~~~~~~~~~~~~

- Every row that holds at the four sign-off corners holds at the four crossings. Every start-up case settles within
  6.75 us (the cold start at ss_cold_bcs), every sag and dropout case sooner, with the cold start's gain.
- The gain is highest at ff_cold, 3.358 mV/fC and 3.390 mV/fC in 20 mismatch samples (3.312 to 3.390), against
  3.45. The drawn shaper network put it about 0.4 % above the last run's 3.343.
- The skew bench keeps the output 0.17 V or more from both rails of the follower with vdd and vddo 0.1 V apart.
- The supply rejection misses at every crossing (0.50 to 3.11 dB against 20 dB), as it misses at the corners, and
  stands in signoff/pending. So does the gain shift on a package (0.55 to 0.80 %). The crosstalk meets its 1 %.
- Power is 6.13 mW at ff_hot_wcs and 5.33 mW at ff_lowv_hot, over the 5 mW that the specification gives at
  typical; it judges nothing here.
- The mismatch rows other than the gain were not run at the crossings (nominal devices).

Supply bench, dropouts and block model
--------------------------------------

These runs simulate the channel with the bias filters' bypass re-armed on every dropout (XMDR), the filter strips
of the PMOS gate lines over an n-well on vdd and XCCP at 8 pF, with the function bench's dropout cases, the supply
bench and the model built from block decks alone. The core is extracted for capacitance only, as
signoff/galpeak.toml does.

Run
~~~

``make crossings`` at commit 29d8a0d, the same two commands as in the runs below with the supply bench added.
Both took 25 minutes together on 4 cores, beside other runs. At ff_hot_wcs the model bench stopped, because its
shaper deck met a singular matrix at the first operating-point solve, and the bench counts any singular matrix as
a failed run. The deck now starts from a guess near the OTA's input common mode, and its model row figures at
ff_hot_wcs are from ``signoff sim crossings/galpeak.toml model --corner ff_hot_wcs`` at commit 9401d41, which
changed nothing else.

Figures
~~~~~~~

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
     - 3.038
     - 3.343
     - 2.959
     - 2.958
     - met
   * - peaking_time
     - >= 14 and <= 26 ns
     - 17.51
     - 16.5
     - 18.4
     - 21.82
     - met
   * - nonlinearity
     - <= 1 % FS
     - 0.1057
     - 0.07123
     - 0.03147
     - 0.1243
     - met
   * - output_low_margin
     - >= 0.1 V
     - 0.7511
     - 0.9803
     - 0.74
     - 0.9938
     - met
   * - output_high_margin
     - >= 0.1 V
     - 0.1757
     - 0.1714
     - 0.1911
     - 0.177
     - met
   * - stack_saturation
     - >= 0 mV
     - 56.02
     - 68.95
     - 51.99
     - 63.18
     - met
   * - enc
     - <= 2400 e- rms
     - 2207
     - 1677
     - 1834
     - 2039
     - met
   * - enc_typical_stretch
     - <= 1800 e- rms
     - 2207
     - 1677
     - 1834
     - 2039
     - given at tt only; over the tt limit at ff_lowv_hot, ss_cold_bcs, ff_hot_wcs (information)
   * - input_impedance
     - <= 250 ohm
     - 135.1
     - 115.8
     - 157.7
     - 130.9
     - met
   * - preamp_phase_margin_cdet0
     - >= 50 deg
     - 74.54
     - 69.81
     - 68.36
     - 71.46
     - met
   * - preamp_phase_margin_cdet47
     - >= 50 deg
     - 96.49
     - 94.79
     - 93.25
     - 95.63
     - met
   * - cascode_phase_margin
     - >= 50 deg
     - 68.64
     - 64
     - 61.81
     - 66.11
     - met
   * - shaper_phase_margin
     - >= 50 deg
     - 87.82
     - 84.04
     - 86.69
     - 82.05
     - met
   * - power
     - <= 5 mW
     - 5.374
     - 4.968
     - 2.847
     - 6.168
     - given at tt only; over the tt limit at ff_lowv_hot, ff_hot_wcs (information)
   * - function_typical
     - >= 2.55 and <= 3.45 mV/fC
     - 3.037
     - 3.341
     - 2.958
     - 2.958
     - given at tt only; inside the tt limit (information)
   * - function
     - >= 2.55 and <= 3.45 mV/fC
     - 3.037
     - 3.341
     - 2.958
     - 2.958
     - met
   * - startup
     - <= 10 us
     - 4.797
     - 4.837
     - 6.878
     - 5.903
     - met
   * - model_agreement
     - <= 3 %
     - 0.5317
     - 0.3399
     - 0.4326
     - 0.4446
     - met
   * - overload_recovery_stretch
     - <= 1 % FS
     - 1.561
     - 7.246
     - 15.35
     - 1.796
     - stretch, not met
   * - conversion_gain_mismatch
     - >= 2.55 and <= 3.45 mV/fC
     - not run
     - 3.307 to 3.384
     - not run
     - not run
     - met at ff_cold, 20 samples
   * - regulation_saturation
     - >= 0 mV
     - 56.02
     - 146.6
     - 161.5
     - 75.82
     - met
   * - replica_tracking
     - <= 10 mV
     - 3.222
     - 0.7017
     - 2.477
     - 0.4418
     - met
   * - ota_tail_saturation
     - >= 0 mV
     - 135.6
     - 298.2
     - 103.8
     - 279.3
     - met
   * - follower_source_saturation
     - >= 0 mV
     - 32.08
     - 72.45
     - 95.33
     - 36
     - met
   * - replica_phase_margin
     - >= 50 deg
     - 63.14
     - 61.03
     - 61.09
     - 65.76
     - met
   * - pulse_tail
     - <= 1 %
     - 0.1965
     - 0.278
     - 0.4692
     - 0.5023
     - met
   * - supply_rejection
     - >= 20 dB
     - 2.328
     - 4.076
     - 4.039
     - 4.993
     - not met (pending in signoff/pending)
   * - package_gain_shift
     - <= 0.5 %
     - 0.7965
     - 0.6806
     - 0.653
     - 0.5094
     - not met (pending in signoff/pending)
   * - package_crosstalk
     - <= 1 %
     - 0.7715
     - 0.8171
     - 0.6689
     - 0.6038
     - met
   * - model_enc
     - <= 2400 e- rms
     - 2229
     - 1703
     - 1849
     - 2065
     - met
   * - model_nonlinearity
     - <= 1 % FS
     - 0.1104
     - 0.05977
     - 0.03139
     - 0.1111
     - met


What the table says
~~~~~~~~~~~~~~~~~~~

- Every row that holds at the four sign-off corners holds at the four crossings. Every start-up case settles within
  6.88 us (the cold start at ss_cold_bcs), the dropout cases within 6.13 us, all with the cold start's gain.
- The gain is highest at ff_cold, 3.343 mV/fC and 3.384 mV/fC in 20 mismatch samples, against 3.45. XCCP at 8 pF
  raised the gain by about 2 % at every corner and crossing (3.264 before).
- The model rows hold at every crossing, with the model's peak within 0.54 % of the transistors'.
- The supply rejection misses at every crossing (2.33 to 4.99 dB against 20 dB), as it misses at the corners, and
  stands in signoff/pending. So does the gain shift on a package (0.51 to 0.80 %). The crosstalk meets its 1 %.
- Power is 6.17 mW at ff_hot_wcs and 5.37 mW at ff_lowv_hot, over the 5 mW that the specification gives at
  typical. The block currents are in the datasheet (Supply current).
- The mismatch rows other than the gain were not run at the crossings (nominal devices).

Output stage on its own supply pair
-----------------------------------

These runs simulate the channel with the follower on vddo and vsso, XCO and XCR on vssin, the replica's gate
on its own port pair with the larger XCFR, and XCR at 32.5 um a side, the core extracted for capacitance only as
signoff/galpeak.toml does.

Run
~~~

``make crossings`` at commit 2eebe6f, the same two commands as in the run below. Both took 12 minutes together
on 4 cores.

Figures
~~~~~~~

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
     - 2.966
     - 3.264
     - 2.887
     - 2.911
     - met
   * - peaking_time
     - >= 14 and <= 26 ns
     - 17.55
     - 16.56
     - 18.43
     - 21.91
     - met
   * - nonlinearity
     - <= 1 % FS
     - 0.1005
     - 0.06428
     - 0.02512
     - 0.1208
     - met
   * - output_low_margin
     - >= 0.1 V
     - 0.7548
     - 0.9843
     - 0.7437
     - 0.9962
     - met
   * - output_high_margin
     - >= 0.1 V
     - 0.1757
     - 0.1712
     - 0.1905
     - 0.177
     - met
   * - stack_saturation
     - >= 0 mV
     - 56.02
     - 66.79
     - 50.01
     - 63.18
     - met
   * - enc
     - <= 2400 e- rms
     - 2236
     - 1704
     - 1858
     - 2062
     - met
   * - enc_typical_stretch
     - <= 1800 e- rms
     - 2236
     - 1704
     - 1858
     - 2062
     - given at tt only; over the tt limit at ff_lowv_hot, ss_cold_bcs, ff_hot_wcs (information)
   * - input_impedance
     - <= 250 ohm
     - 136.2
     - 117
     - 158.8
     - 131.5
     - met
   * - preamp_phase_margin_cdet0
     - >= 50 deg
     - 75.25
     - 70.54
     - 69.11
     - 71.93
     - met
   * - preamp_phase_margin_cdet47
     - >= 50 deg
     - 97.94
     - 96.66
     - 94.51
     - 97.25
     - met
   * - cascode_phase_margin
     - >= 50 deg
     - 68.76
     - 64.18
     - 62.01
     - 66.21
     - met
   * - shaper_phase_margin
     - >= 50 deg
     - 87.82
     - 84.04
     - 86.69
     - 82.05
     - met
   * - replica_phase_margin
     - >= 50 deg
     - 63.14
     - 61.03
     - 61.09
     - 65.76
     - met
   * - power
     - <= 5 mW
     - 5.374
     - 4.968
     - 2.847
     - 6.168
     - given at tt only; over the tt limit at ff_lowv_hot, ff_hot_wcs (information)
   * - function_typical
     - >= 2.55 and <= 3.45 mV/fC
     - 2.965
     - 3.262
     - 2.886
     - 2.911
     - given at tt only; inside the tt limit (information)
   * - function
     - >= 2.55 and <= 3.45 mV/fC
     - 2.965
     - 3.262
     - 2.886
     - 2.911
     - met
   * - startup
     - <= 10 us
     - 4.787
     - 4.84
     - 6.829
     - 5.934
     - met
   * - model_agreement
     - <= 3 %
     - 0.4714
     - 0.2618
     - 0.2421
     - 0.441
     - met
   * - overload_recovery_stretch
     - <= 1 % FS
     - 1.457
     - 7.409
     - 15.6
     - 1.673
     - stretch, not met
   * - conversion_gain_mismatch
     - >= 2.55 and <= 3.45 mV/fC
     - not run
     - 3.242 to 3.295
     - not run
     - not run
     - met at ff_cold, 20 samples
   * - regulation_saturation
     - >= 0 mV
     - 56.02
     - 146.6
     - 161.5
     - 75.82
     - met
   * - replica_tracking
     - <= 10 mV
     - 3.221
     - 0.7016
     - 2.477
     - 0.4418
     - met
   * - ota_tail_saturation
     - >= 0 mV
     - 135.7
     - 298.3
     - 103.9
     - 279.4
     - met
   * - follower_source_saturation
     - >= 0 mV
     - 32.1
     - 72.25
     - 94.77
     - 35.98
     - met
   * - pulse_tail
     - <= 1 %
     - 0.1899
     - 0.3617
     - 0.6894
     - 0.3319
     - met
   * - model_enc
     - <= 2400 e- rms
     - 2198
     - 1674
     - 1824
     - 2025
     - met
   * - model_nonlinearity
     - <= 1 % FS
     - 0.1197
     - 0.06494
     - 0.03692
     - 0.1202
     - met
   * - package_gain_shift
     - <= 0.5 %
     - 0.8466
     - 0.7414
     - 0.6958
     - 0.5443
     - not met (pending in signoff/pending)
   * - package_crosstalk
     - <= 1 %
     - 0.8094
     - 0.8629
     - 0.7023
     - 0.6308
     - met

What the table says
~~~~~~~~~~~~~~~~~~~

- Every row that holds at the four sign-off corners holds at the four crossings, the new replica loop row
  included (61.0 degrees or more). No block stopped working at a crossing.
- The gain shift on a package misses at every crossing (0.54 to 0.85 %), as it misses at three of the four
  corners, and stands in signoff/pending. The crosstalk into a quiet channel meets its 1 % at every crossing
  (0.63 to 0.86 %).
- **Power is 6.17 mW at ff_hot_wcs and 5.37 mW at ff_lowv_hot**, over the 5 mW that the specification gives at
  typical (4.37 mW at tt). It is not a failure of the specification, but it is said here plainly.
- The gain with mismatch at ff_cold runs from 3.242 to 3.295 mV/fC over 20 samples.
- The thinnest margins are the stack at ss_cold_bcs (50 mV) and the follower's current source at ff_lowv_hot
  (32 mV). The cascode loop keeps 62.0 degrees or more.
- The mismatch rows other than the gain were not run at the crossings (nominal devices).

Redrawn core
------------

These runs simulate the core as redrawn from its current table, with the input ground vssin and the doubled load
current through M2, before the follower moved to its own supply pair. The core is extracted by Magic for
capacitance only, with the other cells as schematics with estimated wire loads, as signoff/galpeak.toml does.
They include the model bench and the package bench.

Run
~~~

``make crossings`` at commit 87c9f28, which ran every bench of signoff/galpeak.toml at the four crossings and then
the 20 gain seeds at ff_cold::

    signoff sim crossings/galpeak.toml pulse linearity headroom noise zin loop power function overload package \
        model --corner ff_lowv_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 4 --out build/signoff/crossings
    signoff sim crossings/galpeak.toml pulse --corner ff_cold --samples 20 -j 4 \
        --out build/signoff/crossings_mismatch

Both runs took 14 minutes together on 4 cores. The make target exits with an error, because the rows listed
below as not met or over a tt limit are judged at the crossings too.

Figures
~~~~~~~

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
     - 2.968
     - 3.265
     - 2.887
     - 2.912
     - met
   * - peaking_time
     - >= 14 and <= 26 ns
     - 17.49
     - 16.51
     - 18.38
     - 21.83
     - met
   * - nonlinearity
     - <= 1 % FS
     - 0.09852
     - 0.06236
     - 0.02342
     - 0.1191
     - met
   * - output_low_margin
     - >= 0.1 V
     - 0.7547
     - 0.9843
     - 0.7437
     - 0.9961
     - met
   * - output_high_margin
     - >= 0.1 V
     - 0.1757
     - 0.1712
     - 0.1905
     - 0.177
     - met
   * - stack_saturation
     - >= 0 mV
     - 56.11
     - 66.79
     - 50.01
     - 63.18
     - met
   * - enc
     - <= 2400 e- rms
     - 2237
     - 1704
     - 1858
     - 2063
     - met
   * - enc_typical_stretch
     - <= 1800 e- rms
     - 2237
     - 1704
     - 1858
     - 2063
     - given at tt only; over the tt limit at ff_lowv_hot, ss_cold_bcs, ff_hot_wcs (information)
   * - input_impedance
     - <= 250 ohm
     - 134.9
     - 115.9
     - 157.2
     - 129.9
     - met
   * - preamp_phase_margin_cdet0
     - >= 50 deg
     - 76.21
     - 71.39
     - 70.48
     - 72.6
     - met
   * - preamp_phase_margin_cdet47
     - >= 50 deg
     - 98.26
     - 96.99
     - 94.81
     - 97.57
     - met
   * - cascode_phase_margin
     - >= 50 deg
     - 71.06
     - 66.16
     - 64.52
     - 68.19
     - met
   * - shaper_phase_margin
     - >= 50 deg
     - 87.81
     - 84.03
     - 86.69
     - 82.05
     - met
   * - power
     - <= 5 mW
     - 5.374
     - 4.968
     - 2.847
     - 6.168
     - given at tt only; over the tt limit at ff_lowv_hot, ff_hot_wcs (information)
   * - function_typical
     - >= 2.55 and <= 3.45 mV/fC
     - 2.967
     - 3.263
     - 2.886
     - 2.913
     - given at tt only; inside the tt limit (information)
   * - function
     - >= 2.55 and <= 3.45 mV/fC
     - 2.967
     - 3.263
     - 2.886
     - 2.913
     - met
   * - startup
     - <= 10 us
     - 4.806
     - 4.826
     - 6.831
     - 5.93
     - met
   * - model_agreement
     - <= 3 %
     - 0.3683
     - 0.1305
     - 0.0806
     - 0.3484
     - met
   * - overload_recovery_stretch
     - <= 1 % FS
     - 1.456
     - 7.291
     - 15.43
     - 1.675
     - stretch, not met
   * - conversion_gain_mismatch
     - >= 2.55 and <= 3.45 mV/fC
     - not run
     - 3.242 to 3.296
     - not run
     - not run
     - met at ff_cold, 20 samples
   * - regulation_saturation
     - >= 0 mV
     - 56.11
     - 146.7
     - 161.5
     - 75.9
     - met
   * - replica_tracking
     - <= 10 mV
     - 3.221
     - 0.7014
     - 2.477
     - 0.4418
     - met
   * - ota_tail_saturation
     - >= 0 mV
     - 135.7
     - 298.3
     - 103.9
     - 279.4
     - met
   * - follower_source_saturation
     - >= 0 mV
     - 32.1
     - 72.27
     - 94.79
     - 35.99
     - met
   * - pulse_tail
     - <= 1 %
     - 0.1858
     - 0.3545
     - 0.6808
     - 0.3418
     - met
   * - model_enc
     - <= 2400 e- rms
     - 2197
     - 1673
     - 1821
     - 2025
     - met
   * - model_nonlinearity
     - <= 1 % FS
     - 0.1197
     - 0.06532
     - 0.03691
     - 0.1201
     - met
   * - package_gain_shift
     - <= 0.5 %
     - 2.262
     - 2.126
     - 1.81
     - 1.696
     - not met (pending in signoff/pending)
   * - package_crosstalk
     - <= 1 %
     - 2.28
     - 2.395
     - 1.93
     - 1.857
     - not met (pending in signoff/pending)

What the table says
~~~~~~~~~~~~~~~~~~~

- Every row that holds at the four sign-off corners holds at the four crossings with the redrawn core, the model
  rows included. No block stopped working at a crossing.
- The package rows miss at the crossings as they miss at the corners (1.70 to 2.26 % gain shift, 1.86 to 2.40 %
  crosstalk), and stand in signoff/pending with their cause.
- **Power is 6.17 mW at ff_hot_wcs and 5.37 mW at ff_lowv_hot**, over the 5 mW that the specification gives at
  typical (4.37 mW at tt). The doubled load current through M2 added about 0.4 mW at ff_hot_wcs against the first
  drawing. It is not a failure of the specification, but it is said here plainly.
- The gain with mismatch at ff_cold runs from 3.242 to 3.296 mV/fC over 20 samples, 4.5 % under the maximum at
  its highest.
- The thinnest margins are the stack at ss_cold_bcs (50 mV), the regulation amplifier at ff_lowv_hot (56 mV) and
  the follower's current source there (32 mV), all positive. Start-up is 6.8 us at ss_cold_bcs.
- The stretch rows miss as they do at the corners: ENC over 1800 e- (a tt figure) at three crossings, and the
  overload residual of 1.5 to 15.4 % after 1 pC.
- The model's 10 fC peak is within 0.37 % of the transistors' at every crossing.
- The mismatch rows other than the gain were not run at the crossings (nominal devices).

Extracted core, first drawing
-----------------------------

These runs simulate the first drawing of the core (before the redraw from a current table and before the input
ground), extracted by Magic for capacitance only, with the other cells as schematics with estimated wire loads.

Runs
~~~~

- Run A: ``make crossings`` at commit 24f28a1 (the extracted core, the gain re-centred), which runs every bench
  at the four crossings and then the 20 gain seeds at ff_cold::

      signoff sim crossings/galpeak.toml pulse linearity headroom noise zin loop power function overload \
          --corner ff_lowv_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 4 --out build/signoff/crossings
      signoff sim crossings/galpeak.toml pulse --corner ff_cold --samples 20 -j 4 \
          --out build/signoff/crossings_mismatch

- Run B: the function bench again at commit e062c4e, after run A found start-up at 10.03 us at ss_cold_bcs
  and the bias filter switches were released later (design notes, preamplifier). Only the start-up transient
  changed between the two commits, so every other bench of run A stands::

      signoff sim crossings/galpeak.toml function --corner ss_cold_bcs,slow_cold,slow_hot --samples 0 -j 3
      signoff sim crossings/galpeak.toml function --corner tt,fast_hot,ff_hot_wcs,ff_lowv_hot,ff_cold \
          --samples 0 -j 5

  The sign-off corners gave 6.0 us at tt, 7.9 us at slow_cold, 7.6 us at slow_hot and 4.4 us at fast_hot there.

Figures
~~~~~~~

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
     - 3.016
     - 3.312
     - 2.913
     - 2.935
     - met
   * - peaking_time
     - >= 14 and <= 26 ns
     - 17.66
     - 16.6
     - 18.61
     - 21.96
     - met
   * - nonlinearity
     - <= 1 % FS
     - 0.09919
     - 0.06821
     - 0.03437
     - 0.1137
     - met
   * - output_low_margin
     - >= 0.1 V
     - 0.749
     - 0.979
     - 0.74
     - 0.9914
     - met
   * - output_high_margin
     - >= 0.1 V
     - 0.179
     - 0.1743
     - 0.193
     - 0.1806
     - met
   * - stack_saturation
     - >= 0 mV
     - 54.36
     - 79.74
     - 71.72
     - 65.27
     - met
   * - enc
     - <= 2400 e- rms
     - 2205
     - 1675
     - 1836
     - 2034
     - met
   * - enc_typical_stretch
     - <= 1800 e- rms
     - 2205
     - 1675
     - 1836
     - 2034
     - given at tt only; over the tt limit at ff_lowv_hot, ss_cold_bcs, ff_hot_wcs (information)
   * - input_impedance
     - <= 250 ohm
     - 140.2
     - 119.5
     - 165
     - 135.2
     - met
   * - preamp_phase_margin_cdet0
     - >= 50 deg
     - 69.67
     - 62.81
     - 63.15
     - 64.42
     - met
   * - preamp_phase_margin_cdet47
     - >= 50 deg
     - 96.23
     - 95.23
     - 92.94
     - 96.31
     - met
   * - cascode_phase_margin
     - >= 50 deg
     - 66.71
     - 64.4
     - 60.45
     - 67.36
     - met
   * - shaper_phase_margin
     - >= 50 deg
     - 87.64
     - 83.97
     - 86.59
     - 81.9
     - met
   * - power
     - <= 5 mW
     - 5.011
     - 4.645
     - 2.668
     - 5.755
     - given at tt only; over the tt limit at ff_lowv_hot, ff_hot_wcs (information)
   * - function_typical
     - >= 2.55 and <= 3.45 mV/fC
     - 3.015
     - 3.31
     - 2.912
     - 2.936
     - given at tt only; inside the tt limit (information, run B)
   * - function
     - >= 2.55 and <= 3.45 mV/fC
     - 3.015
     - 3.31
     - 2.912
     - 2.936
     - met (run B)
   * - startup
     - <= 10 us
     - 4.758
     - 4.806
     - 6.429
     - 5.911
     - met (run B); 10.03 us at ss_cold_bcs in run A
   * - model_agreement
     - <= 3 %
     - not run
     - not run
     - not run
     - not run
     - no bench yet (model)
   * - overload_recovery_stretch
     - <= 1 % FS
     - 14.61
     - 16.57
     - 26
     - 11.02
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
     - 3.285 to 3.336
     - not run
     - not run
     - met at ff_cold, 20 samples
   * - stack_saturation_mismatch
     - >= 0 mV
     - not run
     - not run
     - not run
     - not run
     - mismatch row, not run (nominal devices)
   * - regulation_saturation
     - >= 0 mV
     - 54.36
     - 145.4
     - 179.3
     - 74.53
     - met
   * - replica_tracking
     - <= 10 mV
     - 1.062
     - 2.968
     - 0.5121
     - 4.298
     - met
   * - ota_tail_saturation
     - >= 0 mV
     - 139.8
     - 301.1
     - 106.4
     - 283.5
     - met
   * - follower_source_saturation
     - >= 0 mV
     - 35.37
     - 75.33
     - 97.31
     - 39.61
     - met
   * - pulse_tail
     - <= 1 %
     - 0.1702
     - 0.2488
     - 0.5386
     - 0.4531
     - met


What the table says
~~~~~~~~~~~~~~~~~~~

- With the core extracted, every row that holds at every corner holds at the four crossings, after the start-up
  repair of run B. Run A missed start-up at ss_cold_bcs by 0.03 us (10.03 us against 10 us): the release of the
  bias filter switches, timed by an RC that is shortest with bcs passives, came before the slow devices had
  settled. The case is kept in this record and in the design notes. It is not a sign-off row, because a
  corner added to the sign-off configuration runs every row there, and the start-up row at the four sign-off
  corners covers the same circuit.
- **Power is 5.75 mW at ff_hot_wcs and 5.01 mW at ff_lowv_hot**, over the 5 mW that the specification gives at
  typical (4.08 mW at tt). It is not a failure of the specification, but it is said here plainly.
- The gain with mismatch at ff_cold runs from 3.285 to 3.336 mV/fC over 20 samples, 3.3 % under the maximum
  at its highest, and the nominal gain there is 3.31 mV/fC against 2.66 at slow_hot.
- The stretch rows miss at the crossings as they miss at the corners: ENC over 1800 e- (a tt figure) and the
  overload residual of 11 to 26 % after 1 pC.
- The thinnest margins are the preamplifier stack and the regulation amplifier at ff_lowv_hot (54 mV each) and the
  follower's current source there (35 mV), all positive.

Schematic, before drawing
-------------------------

These runs are of the schematic: the cells as transistors with estimated wire loads, no layout and no
extraction.

Run
~~~

``make crossings`` at commit 9eae06b (cells of the second review), which runs::

    signoff validate crossings/galpeak.toml
    signoff sim crossings/galpeak.toml pulse linearity headroom noise zin loop power function overload \
        --corner ff_lowv_hot,ff_cold,ss_cold_bcs,ff_hot_wcs --samples 0 -j 4 --out build/signoff/crossings

and, for the gain under mismatch at the crossing nearest the gain's maximum, at the same commit::

    signoff sim crossings/galpeak.toml pulse --corner ff_cold --samples 20 -j 4

Figures
~~~~~~~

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
~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~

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
