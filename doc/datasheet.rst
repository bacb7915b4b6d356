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

The preamplifier core is drawn and is simulated extracted (capacitance only) in every channel bench. The bias
leaf of the core, the shaper, the OTA, the follower and the reference are schematics with estimated wire loads.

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
     - DC at the input transistor's Vgs, set through Rf: 0.30 V at tt, 0.23 V at fast_hot and 0.36 V at
       slow_cold
     - the pad, DC coupled. The signal current leaves the pin (electrons). The leakage flows through Rf, where
       1 nA moves the input by about 0.1 mV.
   * - out
     - output
     - baseline 1.014 V at tt, 0.885 to 1.131 V over the corners, about 0.19 V below vdd at every corner, falling
       by 3 mV/fC
     - a load of 2 pF. The follower's source current is about 0.2 mA, so the output is not meant for a
       resistive load.
   * - vdd
     - supply
     - 1.08 to 1.32 V, 3.43 mA at tt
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
     - the same supply as vdd, 0.21 mA at tt
     - the supply of the follower, the output stage
   * - vsso
     - ground
     - 0 V
     - the follower's drain, the return of the output stage. It taps no substrate.

The levels are the baselines of the headroom bench before its signal, from the CI run named under Results
(``python3 doc/plots.py levels`` on its headroom run folders). The supply currents are the power bench's block
currents at tt (Supply current).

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
2. The leaf cells ``cells/bias.spice``, ``cells/preamp_bias.spice``, ``cells/ota.spice`` and
   ``cells/follower.spice``, and the core, either as ``cells/preamp.spice`` (schematic) or as its extraction.
3. The parents ``cells/shaper.spice`` and then ``cells/channel.spice``.
4. One instance, ``Xchannel pad out vdd vss vssin vddo vsso channel``, with the detector between ``pad`` and
   vssin's pad, and the 2 pF load.

The extracted core is the ``preamp`` subcircuit that the sign-off writes into every run folder of a channel bench,
for example ``build/sim/NAME/spec/pulse/tt/cells.spice`` after ``make layout`` and ``signoff sim
signoff/galpeak.toml pulse --corner tt --out build/sim/NAME``. signoff/galpeak.toml extracts it with capacitance
only and signoff/galpeak_rc.toml with Magic's wiring resistance too. Its ports are those of ``cells/preamp.spice``,
so either view drops into the same channel. The sign-off signs the channel off in both views, and they agree in
gain within 1 % and in ENC within 2.5 % (Results).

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

The corners are tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -30 C, wcs passives), slow_hot (ss, 1.08 V, 85 C,
wcs) and fast_hot (ff, 1.32 V, 85 C, bcs). The runs at the crossings of these ranges are given in Crossing runs.

Supply current
--------------

The channel draws 3.64 mA at tt, 4.37 mW, against the specification's 5 mW at typical. The preamplifier core
takes four fifths of it, most of that in M1 and the split source. The follower alone runs on vddo. Power rises to
7.5 mW at fast_hot, where the reference's currents rise with the faster devices and the higher supply. The
specification gives power at typical only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - bias (mA)
     - preamp_bias (mA)
     - preamp (mA)
     - shaper (mA)
     - follower, vddo (mA)
     - Power (mW)
   * - tt
     - 1.2 V
     - 0.074
     - 0.194
     - 2.886
     - 0.277
     - 0.209
     - 4.37
   * - slow_cold
     - 1.08 V
     - 0.060
     - 0.117
     - 1.679
     - 0.154
     - 0.129
     - 2.31
   * - slow_hot
     - 1.08 V
     - 0.073
     - 0.192
     - 2.719
     - 0.282
     - 0.219
     - 3.76
   * - fast_hot
     - 1.32 V
     - 0.094
     - 0.300
     - 4.525
     - 0.451
     - 0.319
     - 7.51
   * - ff_lowv_hot
     - 1.08 V
     - 0.088
     - 0.271
     - 3.907
     - 0.410
     - 0.300
     - 5.37
   * - ff_cold
     - 1.32 V
     - 0.074
     - 0.195
     - 3.031
     - 0.269
     - 0.194
     - 4.97
   * - ss_cold_bcs
     - 1.08 V
     - 0.075
     - 0.144
     - 2.062
     - 0.194
     - 0.162
     - 2.85
   * - ff_hot_wcs
     - 1.32 V
     - 0.074
     - 0.244
     - 3.734
     - 0.365
     - 0.255
     - 6.17

The block currents are the means over 15 to 20 us of the power bench's second channel, which is written out from
its blocks with a 0 V probe in each block's supply (``benches/power.sp``); the bench fails when their sum leaves
the first channel's current by more than 0.5 %. The corners are from ``signoff sim signoff/galpeak.toml power
--corner tt,slow_cold,slow_hot,fast_hot`` and the crossings from ``make crossings``, both at commit 29d8a0d with the
core extracted for capacitance.

Results
-------

The table is generated from the values of a whole sign-off run of both configurations, and a later CI run renews
it with ``python3 doc/results.py --datasheet "RUN" build/signoff/galpeak/spec/values.csv
build/signoff/preamp/spec/values.csv``. Mismatch rows give their worst sample. The last column says which
netlist the figure comes from: the channel with its preamplifier core extracted, the extracted core alone, or
the model built from block simulations of the channel (the rows model_agreement, model_enc and
model_nonlinearity).

.. results start

From ``signoff run`` of signoff/galpeak.toml (core extracted for capacitance, 20 mismatch seeds at the corners that each mismatch row names), signoff/galpeak_rc.toml (core extracted with its wiring resistance, nominal devices) and signoff/preamp.toml (the core alone, with wiring resistance), the CI run of a clean clone at commit f6f13e7, at tt, slow_cold, slow_hot and fast_hot. galpeak_rc and preamp ended SIGNOFF PASS, and galpeak ended SIGNOFF OPEN with package_gain_shift as its one missed row, which stands in signoff/pending. The worst value is the one nearest its limit.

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
     - 2.947 / 2.93
     - 2.672 / 2.66
     - 2.643 / 2.628
     - 3.168 / 3.144
     -
     - met, schematic, preamp extracted; with resistance met
   * - peaking_time
     - >= 14 and <= 26
     - ns
     - 19.97 / 20.05
     - 24.12 / 24.2
     - 23.88 / 23.96
     - 16.81 / 16.91
     -
     - met, schematic, preamp extracted; with resistance met
   * - nonlinearity
     - <= 1
     - % FS
     - 0.05502 / 0.05664
     - 0.03645 / 0.03719
     - 0.02486 / 0.02823
     - 0.1291 / 0.1357
     -
     - met, schematic, preamp extracted; with resistance met
   * - output_low_margin
     - >= 0.1
     - V
     - 0.8696 / 0.8716
     - 0.7585 / 0.7597
     - 0.7559 / 0.7577
     - 0.9752 / 0.9781
     -
     - met, schematic, preamp extracted; with resistance met
   * - output_high_margin
     - >= 0.1
     - V
     - 0.1822 / 0.181
     - 0.1869 / 0.1862
     - 0.1916 / 0.1906
     - 0.1848 / 0.183
     -
     - met, schematic, preamp extracted; with resistance met
   * - stack_saturation
     - >= 0
     - mV
     - 71.59 / 69.71
     - 41.72 / 40.68
     - 72.18 / 70.33
     - 69.9 / 74.37
     -
     - met, schematic, preamp extracted; with resistance met
   * - enc
     - <= 2400
     - e- rms
     - 1953 / 1990
     - 1771 / 1796
     - 2217 / 2251
     - 2166 / 2217
     -
     - met, schematic, preamp extracted; with resistance met
   * - enc_typical_stretch
     - <= 1800
     - e- rms
     - 1953 / 1990
     -
     -
     -
     -
     - stretch, not met, schematic, preamp extracted; with resistance stretch, not met
   * - input_impedance
     - <= 250
     - ohm
     - 141 / 143.4
     - 175.8 / 178.2
     - 169.7 / 172.2
     - 121.8 / 124.3
     -
     - met, schematic, preamp extracted; with resistance met
   * - preamp_phase_margin_cdet0
     - >= 50
     - deg
     - 70.44 / 71.73
     - 66.87 / 68.85
     - 71.19 / 72.86
     - 74.23 / 74.87
     -
     - met, schematic, preamp extracted; with resistance met
   * - preamp_phase_margin_cdet47
     - >= 50
     - deg
     - 96.72 / 96.54
     - 95.61 / 95.51
     - 97.39 / 97.34
     - 97.65 / 97.4
     -
     - met, schematic, preamp extracted; with resistance met
   * - cascode_phase_margin
     - >= 50
     - deg
     - 64 / 69.25
     - 61.38 / 67
     - 65.28 / 71.4
     - 67.13 / 71.96
     -
     - met, schematic, preamp extracted; with resistance met
   * - shaper_phase_margin
     - >= 50
     - deg
     - 84.34 / 84.31
     - 85.07 / 85.03
     - 84.41 / 84.39
     - 85.39 / 85.44
     -
     - met, schematic, preamp extracted; with resistance met
   * - power
     - <= 5
     - mW
     - 4.367 / 4.315
     -
     -
     -
     -
     - met, schematic, preamp extracted; with resistance met
   * - function_typical
     - >= 2.55 and <= 3.45
     - mV/fC
     - 2.947
     -
     -
     -
     -
     - met, schematic, preamp extracted
   * - function
     - >= 2.55 and <= 3.45
     - mV/fC
     - 2.947
     - 2.673
     - 2.644
     - 3.167
     -
     - met, schematic, preamp extracted
   * - startup
     - <= 10
     - us
     - 6.032
     - 7.896
     - 7.558
     - 4.508
     -
     - met, schematic, preamp extracted
   * - model_agreement
     - <= 3
     - %
     - 0.2202
     - 0.2534
     - 0.1828
     - 0.5415
     -
     - met, model from schematic, preamp extracted
   * - overload_recovery_stretch
     - <= 1
     - % FS
     - 6.195
     - 19.76
     - 2.163
     - 1.396
     -
     - stretch, not met, schematic, preamp extracted
   * - output_high_margin_mismatch
     - >= 0.1
     - V
     -
     -
     -
     -
     - 0.1804 (slow_cold, sample 18 of 20)
     - met, schematic, preamp extracted
   * - output_low_margin_mismatch
     - >= 0.1
     - V
     -
     -
     -
     -
     - 0.7525 (slow_cold, sample 13 of 20)
     - met, schematic, preamp extracted
   * - nonlinearity_mismatch
     - <= 1
     - % FS
     -
     -
     -
     -
     - 0.0389 (slow_cold, sample 20 of 20)
     - met, schematic, preamp extracted
   * - conversion_gain_mismatch
     - >= 2.55 and <= 3.45
     - mV/fC
     -
     -
     -
     -
     - 2.65 (slow_cold, sample 7 of 20)
     - met, schematic, preamp extracted
   * - stack_saturation_mismatch
     - >= 0
     - mV
     -
     -
     -
     -
     - 37.8 (slow_cold, sample 18 of 20)
     - met, schematic, preamp extracted
   * - regulation_saturation
     - >= 0
     - mV
     - 136 / 137.1
     - 197.2 / 198.4
     - 92.16 / 92.98
     - 73.85 / 75.43
     -
     - met, schematic, preamp extracted; with resistance met
   * - replica_tracking
     - <= 10
     - mV
     - 1.925 / 3.41
     - 2.129 / 2.994
     - 3.938 / 5.343
     - 1.208 / 3.475
     -
     - met, schematic, preamp extracted; with resistance met
   * - ota_tail_saturation
     - >= 0
     - mV
     - 189.2 / 189.5
     - 116.1 / 116.3
     - 81.68 / 81.95
     - 260.4 / 260.9
     -
     - met, schematic, preamp extracted; with resistance met
   * - follower_source_saturation
     - >= 0
     - mV
     - 63.59 / 62.45
     - 93.17 / 92.52
     - 53.34 / 52.27
     - 40.25 / 38.51
     -
     - met, schematic, preamp extracted; with resistance met
   * - replica_phase_margin
     - >= 50
     - deg
     - 63.32 / 63.64
     - 63.49 / 63.9
     - 65.41 / 65.82
     - 62.72 / 62.97
     -
     - met, schematic, preamp extracted; with resistance met
   * - pulse_tail
     - <= 1
     - %
     - 0.2666 / 0.2605
     - 0.5951 / 0.582
     - 0.148 / 0.1609
     - 0.1828 / 0.1825
     -
     - met, schematic, preamp extracted; with resistance met
   * - model_enc
     - <= 2400
     - e- rms
     - 1915
     - 1735
     - 2169
     - 2134
     -
     - met, model from schematic, preamp extracted
   * - model_nonlinearity
     - <= 1
     - % FS
     - 0.06119
     - 0.03387
     - 0.04983
     - 0.127
     -
     - met, model from schematic, preamp extracted
   * - package_gain_shift
     - <= 0.5
     - %
     - 0.628
     - 0.4952
     - 0.6037
     - 0.7782
     -
     - pending, schematic, preamp extracted
   * - package_crosstalk
     - <= 1
     - %
     - 0.679
     - 0.5127
     - 0.5468
     - 0.8602
     -
     - met, schematic, preamp extracted
   * - preamp_input_impedance
     - <= 250
     - ohm
     - 143.4
     - 178.2
     - 172.1
     - 124.3
     -
     - met, extracted layout with wiring resistance

.. results end

Main curves
-----------

The plots are generated files. ``make plots`` runs the benches through ``signoff sim`` on the channel with the
core extracted and the other cells as schematics, and redraws them. Those here were made from the cells of commit
7300812, and the figures printed in them equal those of the CI run above to the digits shown.

.. image:: pulse_corners.png

The 10 fC pulse at the four corners (pulse bench). The peak moves from 16.9 ns at fast_hot to 24.4 ns at
slow_cold, mostly with the preamplifier's closed-loop rise, and the pulse is back within 0.5 % of its baseline
150 ns after its peak.

.. image:: linearity.png

Pulse depth against charge at tt (linearity bench, pulses 400 ns apart), with the straight line fitted through
the origin point and the six pulses. The deviation stays within 0.06 % of the 50 fC depth.

.. image:: zin.png

Input impedance at the preamplifier pin with the detector connected, at the four corners (zin bench, current
through a 0 V probe). It is flat up to about 100 MHz and is highest at slow_cold, 184 ohm at 50 MHz.

.. image:: loop_gain.png

Return ratios of the four loops at tt (loop bench), each broken at the port pair that the channel joins. The
preamplifier loop without the detector and the regulated cascode's local loop cross over near 130 and 216 MHz,
and set the least margins.

ENC against detector capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ENC is taken from ``.noise`` at the output with the leakage shot noise, over the 10 fC peak of the same run (noise
bench at tt, detector set by ``--at cdet=...``, from ``make plots``).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Detector capacitance
     - ENC at tt
   * - 0 pF
     - 824 e- rms
   * - 22 pF
     - 1305 e- rms
   * - 47 pF
     - 1928 e- rms
   * - 100 pF
     - 3199 e- rms

ENC grows by about 24 e- for each pF. Interpolated between these points, the channel meets the 2400 e- limit up
to about 67 pF at tt.

The model's ENC against detector capacitance, with these points over it, is plotted under Channel model below.

Layout and area
---------------

.. image:: layout.png

The preamplifier core is drawn and measures 198.80 um by 139.40 um, 27,713 um2, the bounding box of the top cell
of the GDS that ``make layout`` writes (``python3 doc/area.py build/gds/preamp.gds``). It passes the kit's DRC and
LVS in the CI run above.

The rest of the channel is not drawn, and its area is an estimate. The schematics hold 39,755 um2 of device area
(W times L of every MOS, resistor strip and MIM plate), of which 6,423 um2 are in the core. The core's drawn area
is 4.31 times its device area, and the same factor on the other 33,332 um2 gives about 0.17 mm2 for the whole
channel. Most of that rest is the 20,900 um2 of filter capacitors in the core's bias leaf, and plain MIM arrays
pack closer than the core's mixed rows, so the estimate is likely high.

Changes for 1.2 V and one threshold
-----------------------------------

The front end was first built for 1.5 V, in a process with a native NMOS and more than one threshold. At 1.2 V,
with the one sg13_lv threshold and no native device, the same topology leaves the stack and the output window
without headroom at 1.08 V. Five changes follow from this. The figures are from the CI run named under Results, on
the channel with the core extracted, and the margins are Vds - Vdsat of each device at baseline and over a 50 fC
pulse (headroom and linearity benches).

- **Level-shifted regulation amplifier.** Rf holds the preamplifier output near M1's Vgs, and a grounded NMOS
  regulation amplifier would hold x, the cascode's source, at its own Vgs, about the same voltage, which leaves
  nothing for the cascode M2. With no native or low-threshold NMOS there is no device with a small enough Vgs to
  do it, so the regulation NMOS is driven from x through a PMOS level shift in weak inversion. x is then the
  regulation NMOS's Vgs less the shift's Vsg, and because the N and P thresholds move together it stays at 0.18 to
  0.22 V over the corners. The regulation NMOS, its cascode and its load keep at least 73.8 mV (fast_hot,
  regulation_saturation).
- **DC lift at the Rf tap.** At fast_hot M1's Vgs falls to 0.23 V, which leaves the output too low for x and M2.
  A low-threshold input device would have given that room. Here a small sink at a tap of Rf draws a DC current
  from the output through the short part of Rf, which lifts the output above the input by 0.13 V at slow_cold to
  0.25 V at fast_hot. The tap sits 28 um into the 439 um strip, and only about a sixteenth of the sink's noise
  current reaches the input. The whole stack keeps at least 41.7 mV (slow_cold, stack_saturation) and 37.8 mV in
  20 mismatch seeds there. The replica that sets the shaper's DC copy carries a matched lift and tracks the
  output within 3.9 mV (slow_hot, replica_tracking).
- **PMOS follower and its output window.** The follower's source sits a Vsg above the shaper output, so at 1.08 V
  the shaper output has only about 0.25 to 0.45 V to move in. The follower runs at a high gm/ID (22) for a small
  Vsg, at two thirds of its replica's current density, and its current source keeps at least 40.3 mV (fast_hot,
  follower_source_saturation). The output keeps 0.182 V from vdd at tt, its least, and 0.756 V above vss
  (slow_hot) over the 0 to 50 fC sweep (output_high_margin and output_low_margin), against 0.1 V each.
- **Baseline reference.** The window's top moves with vdd and the follower's Vsg, so the baseline is vdd less the
  Vsg of a replica of the follower device less a drop that stays flat over temperature. The output baseline then
  stays 0.182 to 0.192 V below vdd at every corner, and 0.180 V in 20 mismatch seeds at slow_cold
  (output_high_margin_mismatch), with the nonlinearity at most 0.13 % FS.
- **OTA inputs pulled down.** With the preamplifier output and the DC copy near 0.5 V, the OTA's inputs would sit
  where the PMOS pair leaves its tail in triode at slow_cold. The summing node is pulled down by 120 kOhm and its
  copy at the positive input by a matched 1.2 MOhm, and the pair sits in its own well tied to the tail. The tail
  keeps at least 81.7 mV (slow_hot) and 116.1 mV at slow_cold (ota_tail_saturation).

The design notes keep the failures met on the way to these figures, each with its cause and fix.

Not met and not run
-------------------

- **ENC at typical, stretch row.** 1953 e- rms at tt against 1800 e-. The stretch row gates nothing, and the
  limit of 2400 e- is met at every corner (2217 e- at slow_hot).
- **Overload recovery, stretch row.** 500 ns after a 1 pC signal the output is still 1.4 % (fast_hot) to
  19.8 % (slow_cold) of full scale from its baseline, 6.2 % at tt, against 1 %. Noise was kept lower at the cost
  of this residual.
- **Gain shift on a package.** With two channels on shared bonds of 1 nH and 0.5 ohm and the follower on its own
  supply pair, the gain moves by 0.50 to 0.78 % over the corners against 0.5 %, and only slow_cold meets it
  (package bench in the CI run named under Results, core extracted for capacitance). The crosstalk into a quiet
  channel, 0.51 to 0.86 %, meets its 1 %. The design notes give the cause, in section Input ground and package.
- **Noise under mismatch.** Not run. ENC is simulated at the four corners with nominal devices only.
- **Supply rejection.** Not run, and no bench measures it. The baseline is referred to vdd, so the output follows
  the supply closely. The only figures are from the schematic while the baseline filter was sized, where the
  output followed vdd with a gain of 0.96 at 10 kHz and 0.61 at 10 MHz at tt (design notes, section Bias and
  follower).
- Leakage compensation and a time-of-arrival discriminator are not part of this channel.

Channel model
-------------

``model/`` holds a small-signal model of the channel in Python, with the stages' DC transfer curves for the
nonlinearity. The model bench builds it at each corner from block simulations of the same netlist that the
channel benches run (core extracted), and prints its figures beside the transistors' of the same corner.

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
     - 885
     - 1.65
     - 7.39
     - 133.2
     - 0.490
     - -0.791
     - 62.8
     - 0.975
   * - slow_cold
     - 831
     - 1.20
     - 6.74
     - 140.9
     - 0.540
     - -0.789
     - 75.2
     - 0.978
   * - slow_hot
     - 733
     - 1.21
     - 7.12
     - 148.2
     - 0.541
     - -0.788
     - 76.6
     - 0.973
   * - fast_hot
     - 890
     - 2.13
     - 8.11
     - 124.3
     - 0.441
     - -0.790
     - 51.5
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
     - 29.68 / 29.72
     - 0.14
     - 29.4 / 29.3
     - 0.060 / 0.058
     - 1886 / 1932
   * - slow_cold
     - 26.74 / 26.79
     - 0.19
     - 29.6 / 29.4
     - 0.034 / 0.043
     - 1713 / 1756
   * - slow_hot
     - 26.54 / 26.57
     - 0.10
     - 30.1 / 30.0
     - 0.046 / 0.026
     - 2143 / 2200
   * - fast_hot
     - 32.04 / 32.18
     - 0.43
     - 31.2 / 30.9
     - 0.120 / 0.123
     - 2096 / 2139

The row model_agreement (at most 3 %) is met at every corner with 0.43 % at most. The gain error is taken against
the same chain with an ideal charge amplifier (a 10 fC step of Q/Cf decaying with Rf Cf), so it holds both the
finite loop gain and the ballistic deficit of the closed-loop rise. With 47 pF the rise, about 7 ns, is close to
the shaper's time constants and makes most of the 29 to 31 %. The shaper's gain was set on the simulated chain,
so the conversion gain row holds it. The low-frequency part alone, (Ct + Cf)/(a0 Cf), is 12.6 % at tt.

The transistor ENC in this table is the integrated ``.noise`` of the model bench's own run over its 10 fC peak, so
it differs from the noise bench's by under 0.5 %. The model reads 2 to 3 % low, because its six sources fit the
simulated output spectra to about 22 % rms, and the rest of the noise lies below 300 kHz where the CR-RC weights
it little. The rows model_enc and model_nonlinearity hold the model's own figures to the specification's limits,
because the sweeps below rest on them.

.. image:: enc_cdet.png

ENC against detector capacitance from 0 to 100 pF at tt, from the model (``make model-sweeps``), with the noise
bench's points over it. The sweeps over detector capacitance and over charge in 1 fC steps at every corner are
recorded in Model sweeps, which ``make model-sweeps`` writes with its failures.

Limits of the model:

- It is linear apart from the static curves at the peak, so it does not show slewing, overload or the recovery
  from it.
- Cin falls from about 11 pF at 1 kHz to 7 pF above 10 MHz (Miller effect at x), and the model keeps one value,
  weighted to the pulse band. Its spread over that band is 32 to 38 %.
- The open-loop fit leaves at most 3.2 % weighted error, the shaper's 1.5 % and the follower's 0.2 %. The
  preamplifier rebuilt from the open loop meets the simulated closed loop within 2 to 3.2 % at 0 and 47 pF, and
  the bench stops if it misses by more than 10 %.
