galpeak channel datasheet
=========================

galpeak reads the charge of one silicon pad of a calorimeter and gives a shaped voltage pulse at its output. It is
built on IHP SG13G2 from sg13_lv devices alone and runs from 1.2 V. The pad collects electrons, and a charge Q
gives a falling CR-RC pulse of about 3 mV/fC that peaks about 20 ns after the signal starts, on a baseline near
vdd - 0.19 V. The channel is continuous-time and needs no clock, reset or trim.

The chain has four blocks:

- A regulated-cascode charge preamplifier with an NMOS input transistor M1 (2000 um by 0.5 um at about 2 mA).
  Its feedback is Cf = 0.5 pF in two halves in parallel with Rf, a 114 kOhm rppd strip with the DC lift's sink at
  a tap. The sink's output conductance makes Rf act as 132 kOhm in the signal band at tt (124 to 148 kOhm over the
  corners), and the output decays over about 63 ns at tt.
- A pole-zero cancelled CR-RC shaper on a folded-cascode OTA, with a time constant of 7.5 ns and a DC gain k of
  0.83. Its positive input is held by a filtered copy of its input network.
- A PMOS source follower that drives the 2 pF load.
- A constant-gm reference with start-up, which biases every block and sets the output baseline.

::

   pad (47 pF, 1 nA)     preamp (drawn core)                  shaper                                follower
   electrons ── in ──► M1 + regulated cascode ──preout──► Cc‖Rpz + Rs ─► folded-cascode OTA ─shaped─► PMOS SF ──► out ── 2 pF
                  ▲     Cf 0.5 pF ‖ Rf 114 kOhm, lift at the Rf tap   Rfb ‖ Cfb, DC copy at plus
                  └──── feedback                                           ▲ baseline
   bias: constant-gm reference with start-up ──► ipreamp, iota, ifollower, baseline

Every leaf is drawn, and every channel bench simulates the leaves extracted, with capacitance only or with wiring
resistance too (Results).

Pins
----

The channel is the subcircuit ``channel`` with seven ports. Each supply port is a pad of its own.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 40

   * - Pin
     - Direction
     - Level
     - Connection
   * - in
     - input
     - DC at the input transistor's Vgs, set through Rf: 0.30 V at tt, 0.24 V at fast_hot and 0.37 V at
       slow_cold
     - the pad, DC coupled. The signal current leaves the pin (electrons). The leakage flows through Rf, where
       1 nA moves the input by about 0.1 mV.
   * - out
     - output
     - baseline 1.017 V at tt, 0.888 to 1.135 V over the corners, about 0.19 V below vdd at every corner, falling
       by 3 mV/fC
     - a load of 2 pF. The follower's source current is about 0.2 mA, so the output is not meant for a
       resistive load.
   * - vdd
     - supply
     - 1.08 to 1.32 V; for its current see Supply current
     - the supply of the bias, the preamplifier and the shaper
   * - vss
     - ground
     - 0 V
     - ground of the bias, the preamplifier and the shaper, and the substrate of every block
   * - vssin
     - ground
     - 0 V
     - the sources of M1 and its replica, the core's output and regulation capacitors, and the detector's
       return. It taps no substrate.
   * - vddo
     - supply
     - the same supply as vdd; for its current see Supply current
     - the supply of the follower and of the bias cell's baseline drop
   * - vsso
     - ground
     - 0 V
     - the follower's drain, the return of the output stage. It taps no substrate.

The levels are the baselines of the headroom bench before its signal, from the CI run named under Results
(``python3 doc/plots.py levels`` on its headroom run folders). No bench measures the vdd and vddo pins apart;
Supply current gives each block's current.

Instantiating the channel
-------------------------

The channel is plain SPICE for ngspice with the kit's models. A netlist holds, in this order:

1. The kit's model sections for the corner, for example at typical::

      .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
      .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
      .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

   The slow corners use ``mos_ss`` with ``res_wcs`` and ``cap_wcs``, the fast corner ``mos_ff`` with ``res_bcs``
   and ``cap_bcs``. rppd and the MOS devices are OSDI models, which the kit's ``libs.tech/ngspice/.spiceinit``
   loads, so that file goes beside the deck and ngspice runs with ``PDK=ihp-sg13g2``.
2. The leaf cells ``cells/bias.spice``, ``cells/preamp_bias.spice``, ``cells/preamp.spice``,
   ``cells/shaper_network.spice``, ``cells/ota.spice`` and ``cells/follower.spice``, each as its schematic or as
   its extraction.
3. The parents ``cells/shaper.spice`` and then ``cells/channel.spice``.
4. One instance, ``Xchannel pad out vdd vss vssin vddo vsso channel``, with the detector between ``pad`` and
   vssin's pad, and the 2 pF load.

``make merged`` writes each leaf's extraction with capacitance only into ``build/extracted`` (one device a finger,
as Magic writes it) and ``build/merged`` (parallel fingers merged into multiplied devices, what
signoff/galpeak.toml simulates). The extraction with wiring resistance is in every run folder of a channel bench
of signoff/galpeak_rc.toml, for example ``build/sim/NAME/spec/pulse/tt/cells.spice`` after ``signoff sim
signoff/galpeak_rc.toml pulse --corner tt --out build/sim/NAME``. Their ports are those of the schematics, so any
view drops into the same channel. The two views agree in gain within 1.0 % and in ENC within 2.1 % (Results). The
assembled channel extracted flat is written by ``signoff extract signoff/channel.toml channel``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Sign-off corners
   * - supply
     - 1.08 to 1.32 V
     - 1.08 V (slow), 1.2 V (tt), 1.32 V (fast)
   * - temperature
     - -30 to 85 C
     - -30 C, 27 C, 85 C
   * - detector capacitance
     - 47 pF
     - 47 pF, and 0 pF for the preamplifier loop's phase margin
   * - detector leakage
     - up to 1 nA, leaving the pad
     - 1 nA with its shot noise
   * - signal
     - 0 to 50 fC of electrons
     - 10 fC pulse, 5 to 50 fC sweep, 1 pC overload
   * - output load
     - 2 pF
     - 2 pF
   * - vddo against vdd
     - within 0.1 V of vdd, either way, each within the supply range
     - 0.1 V both ways at every corner (skew bench)

The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -30 C, wcs passives), slow_hot (ss, 1.08 V, 85 C,
wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). The runs at the crossings of these ranges are given in Crossing runs.

Supply current
--------------

The channel draws 3.61 mA at tt, 4.33 mW, against the specification's 5 mW at typical. The preamplifier core
takes four fifths of it, most of that in M1 and the split source. Power rises to 7.45 mW at fast_hot, where the
constant-gm reference's current, set by its resistor and the devices' mobility, rises with the bcs resistors and
the heat, and the supply is 1.32 V. The specification gives power at typical only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - bias (mA)
     - preamp_bias (mA)
     - preamp (mA)
     - shaper (mA)
     - follower (mA)
     - Power (mW)
   * - tt
     - 1.2 V
     - 0.073
     - 0.195
     - 2.861
     - 0.274
     - 0.206
     - 4.33
   * - slow_cold
     - 1.08 V
     - 0.059
     - 0.117
     - 1.665
     - 0.153
     - 0.128
     - 2.29
   * - slow_hot
     - 1.08 V
     - 0.072
     - 0.193
     - 2.699
     - 0.279
     - 0.218
     - 3.74
   * - fast_hot
     - 1.32 V
     - 0.093
     - 0.301
     - 4.487
     - 0.446
     - 0.316
     - 7.45
   * - ff_lowv_hot
     - 1.08 V
     - 0.088
     - 0.272
     - 3.874
     - 0.406
     - 0.297
     - 5.33
   * - ff_cold
     - 1.32 V
     - 0.074
     - 0.196
     - 3.001
     - 0.266
     - 0.192
     - 4.92
   * - ss_cold_bcs
     - 1.08 V
     - 0.074
     - 0.144
     - 2.041
     - 0.191
     - 0.160
     - 2.82
   * - ff_hot_wcs
     - 1.32 V
     - 0.074
     - 0.246
     - 3.708
     - 0.362
     - 0.253
     - 6.13

The block currents are the means over 15 to 20 us of the power bench's second channel, which is written out from
its blocks with a 0 V probe in each block's supply (``benches/power.sp``); the bench fails when their sum leaves
the first channel's current by more than 0.5 %. The corners are from ``signoff sim signoff/galpeak.toml power
--corner tt,slow_cold,slow_hot,fast_hot`` at commit 0b93a36 and the crossings from ``make crossings`` at commit
d6049fe, with every leaf extracted for capacitance. The bias column includes the baseline's drop, which the bias
cell draws from vddo. The vddo pin carries the follower column and that drop.

Supply rejection
----------------

The output baseline is referred to the supplies, so at low frequency the output follows them by design (0.83 dB of
rejection at 100 kHz, tt). In the shaper's band the channel is meant to reject the supply by 20 dB, and it does
not. The supply bench puts 1 V of ac on vdd and vddo together, with the detector connected, and reads out/vdd. It
also gives the charge at the output that 1 mV rms of white supply noise spread over 1 to 100 MHz is worth.

.. list-table::
   :header-rows: 1

   * - Corner
     - least rejection, 1 to 100 MHz (dB)
     - at (MHz)
     - at 1 / 10 / 100 MHz (dB)
     - 1 mV rms, 1 to 100 MHz (e- rms)
     - least rejection with resistance (dB)
   * - tt
     - 2.54
     - 14.1
     - 7.34 / 3.06 / 7.68
     - 1088
     - 2.68
   * - slow_cold
     - 4.02
     - 12.6
     - 8.22 / 4.24 / 7.52
     - 1070
     - 4.17
   * - slow_hot
     - 4.16
     - 12.6
     - 8.22 / 4.32 / 7.96
     - 1043
     - 4.43
   * - fast_hot
     - 0.79
     - 17.8
     - 6.28 / 1.78 / 7.10
     - 1217
     - 0.94

The figures are from the supply bench of the CI run named under Results, with every leaf extracted for
capacitance, and with their wiring resistance in the last column. The row supply_rejection (20 dB) stands in
signoff/pending. The preamplifier's PMOS current sources (the split source, the load and the regulation
amplifier's loads) and their gate lines put tens of uA of current into x and the preamplifier output for each volt
of supply, and the closed loop turns that into about 2.1 kOhm at the preamplifier output. Drawing the leaves made it
worse: with every cell as its schematic the bench gave 3.15 dB at fast_hot, and the drawn preamp_bias and the drawn
core each cost about 1 dB there. The design notes (Supply rejection) give the paths and the three attempts. A
system that uses the channel must keep supply noise in the shaper's band low: 1 mV rms from 1 to 100 MHz adds 1040
to 1220 e- rms, in quadrature with the ENC of about 1900 to 2200 e-.

Start-up and supply dropouts
----------------------------

The bias filters (0.4 to 0.8 MOhm) are bypassed for a few microseconds after every supply ramp, so the channel
settles fast from a cold start and after a dropout alike. A watch on the split source's filter closes the bypass
again whenever the filtered gate falls behind its reference, as it does in any sag or dropout, so the bypass
re-arms from the state of the filters rather than from the depth of the dip. The function bench ramps vdd up from
0 V in 1 us, cuts it to 0 V for 1, 3 and 20 us, lets it sag to 0.6 and 0.8 V for 2 us, all with 1 us ramps, and
ramps it down to 0 V over 20 us, each case 16 us after the previous return, and sends 1, 10 and 50 fC 14 us after
each return. The start-up time runs from the start of the return ramp until the output baseline and the supply
current are both within 1 % of the 50 fC amplitude (and of the current) of their settled values.

.. list-table::
   :header-rows: 1

   * - Corner
     - cold start (us)
     - after 1 us off (us)
     - after 3 us off (us)
     - after 20 us off (us)
     - after a sag to 0.6 V (us)
     - after a sag to 0.8 V (us)
     - after a 20 us ramp down (us)
     - gain, every case (mV/fC)
   * - tt
     - 6.07
     - 5.31
     - 5.35
     - 6.08
     - 3.92
     - 3.48
     - 5.78
     - 3.012
   * - slow_cold
     - 7.92
     - 7.20
     - 7.44
     - 8.10
     - 5.55
     - 5.09
     - 7.74
     - 2.727
   * - slow_hot
     - 7.59
     - 6.61
     - 6.54
     - 7.26
     - 5.10
     - 4.65
     - 6.06
     - 2.689
   * - fast_hot
     - 4.56
     - 4.10
     - 4.24
     - 4.55
     - 2.90
     - 2.64
     - 4.46
     - 3.250

Function bench of the CI run named under Results, every leaf extracted for capacitance. The gain of the seven cases
agrees within 0.01 % at each corner, and the row startup (10 us) is met by the slowest case at each corner. The
watch trips once the filtered split gate is about 30 mV behind its reference, which a fast supply step of about
0.1 V also does: the bypass then closes for one release delay and the filters re-settle. Slow supply drifts do not
trip it.

Package
-------

The package bench runs two channels on shared pins, each pin one bond of 1 nH and 0.5 ohm, with 100 pF across
each supply pair and the detectors returned at the board. The 10 and 50 fC peaks of a packaged channel move by
0.46 to 0.77 % against an ideal-supply channel over the corners (0.58 % at tt), against 0.5 %, so the row
package_gain_shift is met at slow_cold only and stands in signoff/pending. A quiet channel moves by 0.48 to 0.80 %
of its neighbour's 50 fC peak (package_crosstalk, 1 %). The figures are from the CI run named under Results, every
leaf extracted for capacitance.

Noise densities
---------------

The model bench refers the noise of each block to its input, from ``.noise`` runs of the blocks alone (the
closed-loop preamplifier at 0 and 47 pF, the shaper and the follower), and fits a white and a 1/f term to each.
The 1/f terms are given as their density at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - series, white (nV/rtHz)
     - parallel, white (pA/rtHz)
     - parallel, 1/f at 1 MHz (pA/rtHz)
     - shaper input, white / 1/f at 1 MHz (nV/rtHz)
     - follower input, white / 1/f at 1 MHz (nV/rtHz)
   * - tt
     - 0.74
     - 0.55
     - 0.30
     - 18.3 / 38.2
     - 1.77 / 19.2
   * - slow_cold
     - 0.74
     - 0.46
     - 0.23
     - 17.0 / 33.4
     - 1.63 / 17.5
   * - slow_hot
     - 0.92
     - 0.53
     - 0.32
     - 20.8 / 40.7
     - 2.01 / 21.4
   * - fast_hot
     - 0.75
     - 0.66
     - 0.37
     - 19.2 / 43.3
     - 1.89 / 20.3

Model bench of the CI run named under Results, every leaf extracted for capacitance. The series term is the
preamplifier's voltage noise referred to M1's gate. The fit finds no series 1/f term at any corner:
M1's flicker noise (2000 um by 0.5 um) stays below the white terms in the block spectra. The parallel noise holds
the thermal noise of the effective Rf (0.35 pA/rtHz at 132 kOhm), the lift sink's current at the tap and the
detector's shot noise (0.018 pA/rtHz at 1 nA). The shaper's and follower's terms reach the output after the
preamplifier's gain of Ct/Cf, so they add little at 47 pF. With 47 pF the model's ENC from these densities is
within 0.8 % of the transistors' at every corner (Channel model).

Results
-------

The table is generated from the values of a whole sign-off run of every configuration, and a later CI run renews
it with ``python3 doc/results.py --datasheet "RUN"`` followed by the values files of build/signoff/galpeak,
galpeak_rc, preamp, preamp_bias, bias, ota, shaper_network, follower and channel. Mismatch rows give their worst
sample, and a value with resistance stands after the capacitance-only one. The last column says which netlist the
figure comes from: the channel with every leaf extracted, an extracted leaf or the assembled channel alone, or the
model built from block simulations of the channel (the rows model_agreement, model_enc and model_nonlinearity).

.. results start

From ``signoff run`` of signoff/galpeak.toml (every leaf extracted for capacitance, with its parallel fingers merged, 20 mismatch seeds at the corners that each mismatch row names), signoff/galpeak_rc.toml (every leaf extracted with its wiring resistance but the shaper network, nominal devices), signoff/preamp.toml and the configurations of the other drawn leaves (each leaf alone, with wiring resistance but the shaper network) and signoff/channel.toml (the assembled channel extracted flat, at tt), the CI run of a clean clone at commit 0b93a36, at tt, slow_cold, slow_hot and fast_hot. Every configuration but the two views of the channel ended SIGNOFF PASS. galpeak ended SIGNOFF OPEN with package_gain_shift and supply_rejection missed, and galpeak_rc ended SIGNOFF OPEN with supply_rejection missed. Each missed row stands in signoff/pending. The worst value is the one nearest its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Mismatch, worst
     - Status, netlist
   * - conversion_gain
     - >= 2.55 and <= 3.45
     - mV/fC
     - 3.012 / 2.983
     - 2.726 / 2.708
     - 2.689 / 2.663
     - 3.251 / 3.212
     -
     - met, every leaf extracted; with resistance met
   * - peaking_time
     - >= 14 and <= 26
     - ns
     - 20.45 / 20.64
     - 24.71 / 24.89
     - 24.43 / 24.62
     - 17.24 / 17.44
     -
     - met, every leaf extracted; with resistance met
   * - nonlinearity
     - <= 1
     - % FS
     - 0.05668 / 0.05894
     - 0.04017 / 0.04076
     - 0.02504 / 0.02897
     - 0.1496 / 0.1415
     -
     - met, every leaf extracted; with resistance met
   * - output_low_margin
     - >= 0.1
     - V
     - 0.8667 / 0.8695
     - 0.7567 / 0.7586
     - 0.7545 / 0.7571
     - 0.9706 / 0.9749
     -
     - met, every leaf extracted; with resistance met
   * - output_high_margin
     - >= 0.1
     - V
     - 0.1819 / 0.1805
     - 0.1862 / 0.1854
     - 0.1908 / 0.1893
     - 0.1849 / 0.1827
     -
     - met, every leaf extracted; with resistance met
   * - stack_saturation
     - >= 0
     - mV
     - 72.92 / 70.32
     - 42.98 / 41.5
     - 73.25 / 70.69
     - 69.55 / 73.76
     -
     - met, every leaf extracted; with resistance met
   * - enc
     - <= 2400
     - e- rms
     - 1931 / 1971
     - 1753 / 1782
     - 2198 / 2236
     - 2138 / 2192
     -
     - met, every leaf extracted; with resistance met
   * - enc_typical_stretch
     - <= 1800
     - e- rms
     - 1931 / 1971
     -
     -
     -
     -
     - stretch, not met, every leaf extracted; with resistance stretch, not met
   * - input_impedance
     - <= 250
     - ohm
     - 141.9 / 145.3
     - 177.7 / 181.3
     - 171.2 / 174.7
     - 122 / 125.4
     -
     - met, every leaf extracted; with resistance met
   * - preamp_phase_margin_cdet0
     - >= 50
     - deg
     - 69.86 / 71.18
     - 66.31 / 68.32
     - 70.71 / 72.39
     - 73.59 / 74.23
     -
     - met, every leaf extracted; with resistance met
   * - preamp_phase_margin_cdet47
     - >= 50
     - deg
     - 95.17 / 94.97
     - 94.22 / 94.09
     - 96.07 / 96
     - 96.04 / 95.78
     -
     - met, every leaf extracted; with resistance met
   * - cascode_phase_margin
     - >= 50
     - deg
     - 63.75 / 68.97
     - 61.09 / 66.68
     - 65.03 / 71.12
     - 66.92 / 71.7
     -
     - met, every leaf extracted; with resistance met
   * - shaper_phase_margin
     - >= 50
     - deg
     - 88.27 / 89.25
     - 87.77 / 88.93
     - 88.57 / 89.8
     - 89.8 / 90.71
     -
     - met, every leaf extracted; with resistance met
   * - power
     - <= 5
     - mW
     - 4.332 / 4.259
     -
     -
     -
     -
     - met, every leaf extracted; with resistance met
   * - function_typical
     - >= 2.55 and <= 3.45
     - mV/fC
     - 3.012
     -
     -
     -
     -
     - met, every leaf extracted
   * - function
     - >= 2.55 and <= 3.45
     - mV/fC
     - 3.012
     - 2.727
     - 2.689
     - 3.25
     -
     - met, every leaf extracted
   * - startup
     - <= 10
     - us
     - 6.081
     - 8.095
     - 7.595
     - 4.564
     -
     - met, every leaf extracted
   * - model_agreement
     - <= 3
     - %
     - 0.2317
     - 0.2729
     - 0.1875
     - 0.555
     -
     - met, model from every leaf extracted
   * - overload_recovery_stretch
     - <= 1
     - % FS
     - 6.586
     - 20.49
     - 2.916
     - 1.548
     -
     - stretch, not met, every leaf extracted
   * - output_high_margin_mismatch
     - >= 0.1
     - V
     -
     -
     -
     -
     - 0.1757 (slow_cold, sample 11 of 20)
     - met, every leaf extracted
   * - output_low_margin_mismatch
     - >= 0.1
     - V
     -
     -
     -
     -
     - 0.7509 (slow_cold, sample 8 of 20)
     - met, every leaf extracted
   * - nonlinearity_mismatch
     - <= 1
     - % FS
     -
     -
     -
     -
     - 0.04539 (slow_cold, sample 11 of 20)
     - met, every leaf extracted
   * - conversion_gain_mismatch
     - >= 2.55 and <= 3.45
     - mV/fC
     -
     -
     -
     -
     - 2.68 (slow_cold, sample 5 of 20)
     - met, every leaf extracted
   * - stack_saturation_mismatch
     - >= 0
     - mV
     -
     -
     -
     -
     - 38.37 (slow_cold, sample 14 of 20)
     - met, every leaf extracted
   * - regulation_saturation
     - >= 0
     - mV
     - 136.1 / 139.1
     - 198.6 / 200
     - 93.8 / 95.09
     - 73.99 / 78.45
     -
     - met, every leaf extracted; with resistance met
   * - replica_tracking
     - <= 10
     - mV
     - 1.876 / 3.456
     - 2.098 / 3.012
     - 3.881 / 5.404
     - 1.131 / 3.551
     -
     - met, every leaf extracted; with resistance met
   * - ota_tail_saturation
     - >= 0
     - mV
     - 190 / 187.6
     - 116.2 / 114.8
     - 82.3 / 79.95
     - 261.9 / 258.1
     -
     - met, every leaf extracted; with resistance met
   * - follower_source_saturation
     - >= 0
     - mV
     - 63.38 / 61.95
     - 92.55 / 91.79
     - 52.66 / 51.19
     - 40.49 / 38.25
     -
     - met, every leaf extracted; with resistance met
   * - replica_phase_margin
     - >= 50
     - deg
     - 65.85 / 66.26
     - 65.87 / 66.38
     - 67.86 / 68.36
     - 65.41 / 65.74
     -
     - met, every leaf extracted; with resistance met
   * - pulse_tail
     - <= 1
     - %
     - 0.2338 / 0.239
     - 0.37 / 0.1961
     - 0.3324 / 0.3571
     - 0.2132 / 0.1358
     -
     - met, every leaf extracted; with resistance met
   * - supply_rejection
     - >= 20
     - dB
     - 2.544 / 2.679
     - 4.024 / 4.168
     - 4.157 / 4.43
     - 0.7859 / 0.9441
     -
     - pending, every leaf extracted; with resistance pending
   * - model_enc
     - <= 2400
     - e- rms
     - 1944
     - 1759
     - 2197
     - 2160
     -
     - met, model from every leaf extracted
   * - model_nonlinearity
     - <= 1
     - % FS
     - 0.04633
     - 0.02527
     - 0.03653
     - 0.09792
     -
     - met, model from every leaf extracted
   * - package_gain_shift
     - <= 0.5
     - %
     - 0.5821
     - 0.4599
     - 0.5597
     - 0.7652
     -
     - pending, every leaf extracted
   * - package_crosstalk
     - <= 1
     - %
     - 0.6335
     - 0.481
     - 0.5175
     - 0.8041
     -
     - met, every leaf extracted
   * - skew_output_margin
     - >= 0.1
     - V
     - 0.1836
     - 0.188
     - 0.193
     - 0.1828
     -
     - met, every leaf extracted
   * - skew_nonlinearity
     - <= 1
     - % FS
     - 0.06141
     - 0.04667
     - 0.0492
     - 0.3385
     -
     - met, every leaf extracted
   * - preamp_input_impedance
     - <= 250
     - ohm
     - 143
     - 178.3
     - 172.1
     - 123.5
     -
     - met, extracted layout with wiring resistance
   * - preamp_bias_gate_settling
     - <= 10
     - us
     - 3.427
     - 5.266
     - 4.676
     - 1.24
     -
     - met, extracted layout with wiring resistance
   * - bias_preamp_current
     - >= 9.7 and <= 37
     - uA
     - 19.49
     - 12.26
     - 20.36
     - 29.37
     -
     - met, extracted layout with wiring resistance
   * - ota_gain_bandwidth
     - >= 300
     - MHz
     - 406.2
     - 312.5
     - 347.7
     - 493.8
     -
     - met, extracted layout with wiring resistance
   * - copy_tracking
     - >= 0.99 and <= 1.01
     - ratio
     - 0.9997
     - 1.002
     - 0.9994
     - 0.9983
     -
     - met, extracted layout
   * - follower_gain
     - >= 0.865
     - V/V
     - 0.9051
     - 0.8999
     - 0.8995
     - 0.9078
     -
     - met, extracted layout with wiring resistance
   * - assembled_gain
     - >= 2.55 and <= 3.45
     - mV/fC
     - 3.016
     -
     -
     -
     -
     - met, extracted layout

.. results end

Main curves
-----------

The plots are generated files. ``make plots`` runs the benches through ``signoff sim`` on the channel with every
leaf extracted for capacitance, and redraws them. Those here were made at commit 1ff2048, whose cells and
drawings are those of the CI run above, and the figures printed in them equal that run's to the digits shown.

.. image:: pulse_corners.png

The 10 fC pulse at the four corners (pulse bench). The peak moves from 17.2 ns at fast_hot to 24.7 ns at
slow_cold, mostly with the preamplifier's closed-loop rise, and the pulse is back within 0.5 % of its baseline
150 ns after its peak.

.. image:: linearity.png

Pulse depth against charge at tt (linearity bench, pulses 400 ns apart), with the straight line fitted through
the origin point and the six pulses. The deviation stays within 0.06 % of the 50 fC depth.

.. image:: zin.png

Input impedance at the preamplifier pin with the detector connected, at the four corners (zin bench, current
through a 0 V probe). It is flat up to about 100 MHz and is highest at slow_cold, 178 ohm at 50 MHz.

.. image:: loop_gain.png

Return ratios of the four loops at tt (loop bench), each broken at the port pair that the channel joins. The
preamplifier loop without the detector and the regulated cascode's local loop cross over near 119 and 125 MHz,
and set the least margins (69.9 and 63.7 degrees).

Detector capacitance
~~~~~~~~~~~~~~~~~~~~

The channel is signed off for detectors from 0 to 47 pF. The preamplifier loop is broken with no detector and
with 47 pF, and the regulated cascode's loop with both, at every corner (loop bench). The detector slows the preamplifier's
loop, so its margin is least with no detector.

.. list-table::
   :header-rows: 1

   * - Corner
     - preamplifier loop, 0 / 47 pF (deg)
     - regulated cascode loop, worse of 0 and 47 pF (deg)
   * - tt
     - 69.9 / 95.2
     - 63.7
   * - slow_cold
     - 66.3 / 94.2
     - 61.1
   * - slow_hot
     - 70.7 / 96.1
     - 65.0
   * - fast_hot
     - 73.6 / 96.0
     - 66.9

Loop bench of the CI run named under Results, every leaf extracted for capacitance. With their wiring resistance
the margins are 1 to 6 degrees higher (Results).

ENC is taken from ``.noise`` at the output with the leakage shot noise, over the 10 fC peak of the same run (noise
bench at tt, detector set by ``--at cdet=...``, from ``make plots`` at commit 1ff2048).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Detector capacitance
     - ENC at tt
   * - 0 pF
     - 832 e- rms
   * - 22 pF
     - 1307 e- rms
   * - 47 pF
     - 1931 e- rms
   * - 100 pF
     - 3209 e- rms

ENC grows by about 24 e- for each pF. Interpolated between these points, the channel meets the 2400 e- limit up
to about 66 pF at tt. Above 47 pF the phase margins were not run.

The model's ENC against detector capacitance, with these points over it, is plotted under Channel model below.

Layout and area
---------------

.. image:: channel.png

Every leaf is drawn by its own script in layout/ and passes the kit's DRC and LVS in its own configuration, and
layout/channel.py assembles them in one row: bias, preamp_bias, the preamplifier core, the shaper's network, its
OTA and the follower, with the straps, the bias bus above the row and the supply lines on TopMetal1. The assembled
channel passes DRC and LVS against cells/channel.spice in signoff/channel.toml. The kit's deck, as signoff runs
it, does not report the spacing rules for wide lines (M1.e, M1.f, Mn.e, Mn.f) where both lines are wide, so
``make layout`` checks them on every leaf and on the channel with layout/wide_spacing.py; it found no fault in
the CI run of a clean clone at commit d252c79. The sizes are the bounding boxes
of the top cells that ``make layout`` writes (``python3 doc/area.py build/gds``); the device area is W times L of
every MOS, resistor strip and MIM plate of the schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Drawn area (um2)
     - Device area (um2)
   * - bias
     - 207.30 x 103.84
     - 21,526
     - 4,561
   * - preamp_bias
     - 213.40 x 140.00
     - 29,876
     - 29,521
   * - preamp
     - 198.80 x 139.40
     - 27,713
     - 6,423
   * - shaper_network
     - 143.20 x 124.47
     - 17,824
     - 4,775
   * - ota
     - 65.36 x 95.29
     - 6,228
     - 421
   * - follower
     - 93.12 x 34.85
     - 3,245
     - 546
   * - channel, assembled
     - 967.18 x 164.00
     - 158,618
     - 46,246

The row leaves about a third of its bounding box empty above the short leaves. preamp_bias places its devices
under its 27 pF of MIMs, so its drawn area is its device area.

.. image:: layout.png

The preamplifier core, 198.8 um by 139.4 um.

Pins of the assembled channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

in is the Metal3 strap that joins the core's input track to its feedback track just left of the core, where the
detector's wire should land on a higher metal; out is the follower's Metal4 pin at the right edge. vdd and vddo
are TopMetal1 lines above the row, vss and vsso the bottom rails (vss under every leaf but the follower), and vssin
the TopMetal1 comb over M1's array in the core.

Views of the drawn channel
~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel is signed off in two extracted views of its leaves. signoff/galpeak.toml simulates every leaf from
Magic's extraction with capacitance only, with each leaf's parallel fingers merged into one finger multiplied by m
(make merged), which the models treat exactly as separate fingers, and runs every channel bench on it, the mismatch
rows and the planted faults included. signoff/galpeak_rc.toml simulates Magic's extraction with wiring resistance
(every leaf but the shaper's network, which has no MOS and keeps capacitance) and runs the channel benches at the
four corners with nominal devices. The Results table gives both views side by side. signoff/channel.toml extracts
the assembled channel flat and checks its 10 fC gain at tt, and each leaf's own configuration judges it alone.

Changes for 1.2 V and one threshold
-----------------------------------

The front end was first built for 1.5 V, in a process with a native NMOS and more than one threshold. At 1.2 V,
with the one sg13_lv threshold and no native device, the same topology leaves the stack and the output window
without headroom at 1.08 V. Five changes follow from this. The figures are from the CI run named under Results, on
the channel with every leaf extracted, and the margins are Vds - Vdsat of each device at baseline and over a 50 fC
pulse (headroom and linearity benches).

- **Level-shifted regulation amplifier.** Rf holds the preamplifier output near M1's Vgs, and a grounded NMOS
  regulation amplifier would hold x, the cascode's source, at its own Vgs, about the same voltage, which leaves
  nothing for the cascode M2. With no native or low-threshold NMOS there is no device with a small enough Vgs to
  do it, so the regulation NMOS is driven from x through a PMOS level shift in weak inversion. x is then the
  regulation NMOS's Vgs less the shift's Vsg, and because the N and P thresholds move together it stays at 0.18 to
  0.22 V over the corners. The regulation NMOS, its cascode and its load keep at least 74.0 mV (fast_hot,
  regulation_saturation).
- **DC lift at the Rf tap.** At fast_hot M1's Vgs falls to 0.24 V, which leaves the output too low for x and M2.
  A low-threshold input device would have given that room. Here a small sink at a tap of Rf draws a DC current
  from the output through the short part of Rf, which lifts the output above the input by 0.13 V at slow_cold to
  0.25 V at fast_hot. The tap sits 28 um into the 439 um strip, and only about a sixteenth of the sink's noise
  current reaches the input. The whole stack keeps at least 43.0 mV (slow_cold, stack_saturation) and 38.4 mV in
  20 mismatch seeds there. The replica that sets the shaper's DC copy carries a matched lift and tracks the
  output within 3.9 mV (slow_hot, replica_tracking).
- **PMOS follower and its output window.** The follower's source sits a Vsg above the shaper output, so at 1.08 V
  the shaper output has only about 0.25 to 0.45 V to move in. The follower runs at a high gm/ID (22) for a small
  Vsg, at two thirds of its replica's current density, and its current source keeps at least 40.5 mV (fast_hot,
  follower_source_saturation). The output keeps 0.182 V from vdd at tt, its least, and 0.754 V above vss
  (slow_hot) over the 0 to 50 fC sweep (output_high_margin and output_low_margin), against 0.1 V each.
- **Baseline reference.** The window's top moves with the follower's supply and its Vsg, so the baseline is vddo
  less the Vsg of a replica of the follower device less a drop that stays flat over temperature. The output
  baseline then stays 0.182 to 0.191 V below vddo at every corner, and 0.176 V in 20 mismatch seeds at slow_cold
  (output_high_margin_mismatch), with the nonlinearity at most 0.15 % FS.
- **OTA inputs pulled down.** With the preamplifier output and the DC copy near 0.5 V, the OTA's inputs would sit
  where the PMOS pair leaves its tail in triode at slow_cold. The summing node is pulled down by 120 kOhm and its
  copy at the positive input by a matched 1.2 MOhm, and the pair sits in its own well tied to the tail. The tail
  keeps at least 82.3 mV (slow_hot) and 116.2 mV at slow_cold (ota_tail_saturation).

The design notes keep the failures met on the way to these figures, each with its cause and fix.

Not met and not run
-------------------

- **ENC at typical, stretch row.** 1931 e- rms at tt against 1800 e-. The stretch row gates nothing, and the
  limit of 2400 e- is met at every corner (2198 e- at slow_hot).
- **Overload recovery, stretch row.** 500 ns after a 1 pC signal the output is still 1.5 % (fast_hot) to
  20.5 % (slow_cold) of full scale from its baseline against 1 %. Noise was kept lower at the cost of this
  residual.
- **Gain shift on a package.** With two channels on shared bonds of 1 nH and 0.5 ohm and the follower on its own
  supply pair, the gain moves by 0.46 to 0.77 % over the corners against 0.5 %, and only slow_cold meets it. The
  crosstalk into a quiet channel, 0.48 to 0.80 %, meets its 1 %. The design notes give the cause, in section Input
  ground and package.
- **Noise under mismatch.** Not run. ENC is simulated at the four corners with nominal devices only.
- **Supply rejection.** 0.79 dB (fast_hot) to 4.16 dB (slow_hot) from 1 to 100 MHz against the project's own
  20 dB with every leaf extracted for capacitance, and 0.94 to 4.43 dB with their wiring resistance. The row
  stands in signoff/pending, and the cause is given under Supply rejection.
- **Well capacitance.** Magic extracts no n-well junction capacitance, so the follower's well on out (about 90 fF
  estimated) and the other wells' capacitance to the substrate are not in the extracted netlists.
- **The OTA alone at unity feedback.** With the shaper's load it keeps 36.5 to 41 degrees drawn. No row asks for
  it; the shaper's own loop, which the channel closes, keeps 85 degrees or more.
- Leakage compensation and a time-of-arrival discriminator are not part of this channel.

Channel model
-------------

``model/`` holds a small-signal model of the channel in Python, with the stages' DC transfer curves for the
nonlinearity. The model bench builds it at each corner from block simulations of the same netlist that the
channel benches run (every leaf extracted), and prints its figures beside the transistors' of the same corner.

- **Preamplifier.** A charge amplifier with input capacitance Cin and the effective Rf in parallel with Cf, around
  an open loop A(s) = a0 (1 + s tz) / ((1 + s t1)(1 + s t2)). The dominant pole t1 gives the gain-bandwidth a0/(2
  pi t1), and the doublet (tz, t2) near 10 to 20 MHz raises the gain-bandwidth by about 30 % where the closed loop
  rises. It gives the closed-loop rise, the decay and the gain error against detector capacitance.
- **Shaper.** k (1 + s tz) over three poles. tz is the pole-zero network's zero. The OTA's loop gives a complex
  pair near 7.7 ns, and a third, real pole lies near 1.2 ns.
- **Follower.** Its gain of 0.97 steps down to about 0.86 above a few MHz, which a zero and two poles describe.
- **Noise.** White and 1/f noise in series at M1's gate, in parallel at the input, at the shaper's input and at
  the follower's input. ENC is the output noise integrated over 1 kHz to 10 GHz through the model's own transfer
  (the CR-RC with the preamplifier's rise), over the model's 10 fC peak.
- **Nonlinearity.** The linear peak at the shaper output goes through the shaper's DC transfer curve and then the
  follower's, both simulated with a DC current drawn from the input.

Each block is simulated alone at the corner of the bench (``model/decks``), and no run of the whole channel
feeds a parameter:

- The open loop drives ``in`` through 1 F with the feedback port held on 1 F, and a 1 GH inductor closes the loop
  at DC, so the operating point is the channel's. A, Cin and the feedback admittance come from it.
- The closed-loop preamplifier with the shaper as load gives the input-referred series and parallel noise at 0
  and 47 pF, its operating point and its output impedance.
- The shaper alone is driven through a network fitted to that output impedance and loaded by the follower and
  2 pF. It gives the shaper's transfer, its input-referred noise and its DC transfer curve.
- The follower alone drives 2 pF from a source at the shaper's output level. It gives its transfer, its noise
  and its DC transfer curve.

Every fit is weighted by the spectrum of the chain that these decks measure, so that it is closest where the
10 fC pulse has its energy. The whole channel at 47 pF is run only for the transistors' 10 fC peak and ENC, which
the model is compared with. A run or a fit that fails stops the bench.

.. list-table:: Model parameters (model bench, CI run named under Results)
   :header-rows: 1

   * - Corner
     - a0
     - GBW (GHz)
     - Cin (pF)
     - Rf (kOhm)
     - Cf (pF)
     - shaper k
     - shaper zero (ns)
     - follower gain
   * - tt
     - 832
     - 1.69
     - 7.65
     - 132.4
     - 0.491
     - -0.796
     - 62.4
     - 0.974
   * - slow_cold
     - 785
     - 1.26
     - 6.97
     - 140.2
     - 0.541
     - -0.794
     - 74.9
     - 0.978
   * - slow_hot
     - 684
     - 1.25
     - 7.37
     - 147.5
     - 0.542
     - -0.793
     - 76.3
     - 0.973
   * - fast_hot
     - 832
     - 2.13
     - 8.37
     - 123.5
     - 0.442
     - -0.796
     - 51.2
     - 0.969

The model against the transistors at 47 pF (model bench, CI run named under Results; the nonlinearity of the
transistors is the linearity bench's, the model's is over 1 to 50 fC in 1 fC steps):

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 fC peak, model / transistors (mV)
     - peak error (%)
     - gain error against Q/Cf, model / transistors (%)
     - nonlinearity, model / transistors (% FS)
     - ENC, model / transistors (e- rms)
   * - tt
     - 30.05 / 30.12
     - 0.23
     - 28.3 / 28.2
     - 0.046 / 0.057
     - 1944 / 1936
   * - slow_cold
     - 27.19 / 27.26
     - 0.27
     - 28.2 / 28.0
     - 0.025 / 0.040
     - 1759 / 1758
   * - slow_hot
     - 26.84 / 26.89
     - 0.19
     - 28.9 / 28.8
     - 0.037 / 0.025
     - 2197 / 2203
   * - fast_hot
     - 32.33 / 32.51
     - 0.55
     - 30.2 / 29.8
     - 0.098 / 0.150
     - 2160 / 2143

The row model_agreement (at most 3 %) is met at every corner with 0.55 % at most (fast_hot), where the
preamplifier rebuilt from its open loop differs most from the simulated closed loop. The gain error is taken
against the same chain with an ideal charge amplifier (a 10 fC step of Q/Cf decaying with Rf Cf), so it holds
both the finite loop gain and the ballistic deficit of the closed-loop rise. With 47 pF the rise, about 7 ns, is
close to the shaper's time constants and makes most of the 28 to 30 %. The shaper's gain was set on the simulated
chain, so the conversion gain row holds it. The low-frequency part alone, (Ct + Cf)/(a0 Cf), is 13.5 % at tt.

The transistor ENC in this table is the integrated ``.noise`` of the model bench's own whole-channel run over its
10 fC peak, so it differs from the noise bench's by under 0.5 %. The model's ENC, from the block densities under
Noise densities, is within 0.8 % of it (0.3 % below at slow_hot to 0.8 % above at fast_hot). The rows model_enc and model_nonlinearity hold the model's own figures
to the specification's limits, because the sweeps below rest on them.

.. image:: enc_cdet.png

ENC against detector capacitance from 0 to 100 pF at tt, from the model (``make model-sweeps``), with the noise
bench's points over it. The sweeps over detector capacitance and over charge in 1 fC steps at every corner are
recorded in Model sweeps, which ``make model-sweeps`` writes with its failures.

Limits of the model:

- It is linear apart from the static curves at the peak, so it does not show slewing, overload or the recovery
  from it.
- Cin falls from about 11 pF at 1 kHz to 7 pF above 10 MHz (Miller effect at x), and the model keeps one value,
  weighted to the pulse band. Its spread over that band is 8 to 16 %.
- The open-loop fit leaves at most 3.0 % weighted error, the shaper's 1.8 % and the follower's 0.2 %. The
  preamplifier rebuilt from the open loop meets the simulated closed-loop preamplifier within 1.4 to 1.8 %, and
  the bench stops if it misses by more than 10 %. The network that stands for the preamplifier's output
  impedance in the shaper's deck fits it within 4.5 %.
- The white and 1/f forms follow the block noise spectra only roughly, within 17 to 22 % rms for the
  preamplifier and the shaper and 61 to 64 % for the follower, whose input noise falls over the whole band. The
  integrated output noise, which sets the ENC, agrees far better (Noise densities).
