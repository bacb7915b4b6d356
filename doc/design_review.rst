Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the
requirements and the plan. Each fault below was shown with a worked case. A second reading of the plan later
added two headroom cases (R1 and R2). The table keeps the failing case, its severity, the fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 20 ns CR-RC ignores the preamplifier's closed-loop rise (about 10 ns with 47 pF), the OTA, the
       follower and the 2 ns signal. The chain then peaks at 30 to 40 ns, over the 26 ns limit, and the gain
       falls to about 2.4 mV/fC at slow_cold.
     - serious
     - The shaper time constant is set for the whole chain (8 to 11 ns), k is set from the simulated chain,
       and the rise is carried in the model.
     - pulse bench (conversion_gain, peaking_time) at every corner; model bench (model_agreement, with the
       rise in the preamplifier's open loop)
   * - 2
     - With no capacitor on the copy network at the OTA's positive input, its resistor noise reaches the
       output with a noise gain that only falls to 1 (660 to 1350 e-), so ENC reaches 2500 e- at slow_hot.
     - serious
     - The positive input and ``baseline`` are bypassed to vss with cap_cmim, 0.3 to 1 us.
     - noise bench (enc) at every corner
   * - 3
     - The 50 fC pulse at ``shaped`` is the output pulse over the follower gain (145 to 175 mV), so the 0.25 to
       0.45 V window at slow_cold leaves about 10 mV for the baseline. A diode-connected replica adds DIBL
       error and the OTA offset adds (1 + k) times its value.
     - serious
     - OTA output floor near 0.2 V, follower at high gm/ID, a cascoded replica whose Vds equals x, OTA offset
       sigma at most 1.5 mV, and a ``baseline`` that tracks the top of the window with a flat drop.
     - linearity bench with the 20-seed mismatch rows at slow_cold
   * - 4
     - A headroom figure built on device operating points cannot run on an extracted netlist, which renumbers
       the devices.
     - serious
     - Margins come from net voltages and bench replicas of each device at the same size and terminal
       voltages. The drawn preamplifier labels x, regulation, cascode and replica.
     - headroom bench (stack_saturation), with a known-answer test of the method
   * - 5
     - The OTA inputs sit at 0.47 to 0.54 V at slow_cold, where a PMOS pair leaves its tail in triode.
     - serious
     - The summing node and its copy are pulled down, so the pair and its tail stay saturated.
     - headroom bench (OTA tail margin), shaper_phase_margin and pulse at slow_cold
   * - 6
     - With x = Vgs,A - Vsg,LS the cascode source does not follow Vgs1, and at fast_hot M2 keeps 0 to 0.1 V
       against a Vdsat of 0.12 V.
     - serious
     - A PMOS level shift in weak inversion drives the regulation NMOS in strong inversion, so x = Vgs,A -
       Vsg,LS stays near 0.2 V at every corner. The output is lifted by a small DC current drawn at a tap of Rf.
     - headroom bench (stack_saturation) at every corner
   * - 7
     - Zin taken at the ``in`` node with 47 pF attached is at most 68 ohm at 50 MHz, whatever the
       preamplifier does.
     - minor
     - The current into the preamplifier pin is measured through a 0 V probe.
     - zin bench, and a known-answer test of the probe
   * - 8
     - Rf and a single PMOS load leave an open-loop gain that gives 10 to 25 % gain error and a 55 to 62 ns
       decay.
     - minor
     - Cascoded PMOS load, and Rpz·Cc matched to the simulated decay.
     - pulse and overload benches; model bench (a0 and the gain error, see the design notes on the model)
   * - 9
     - The x pole needs gm2 of 3.2 to 4.3 mS, the regulation loop needs compensation, and the shaper OTA must be
       stable at unity feedback.
     - minor
     - Budget lines for each.
     - loop bench, four phase margins at every corner
   * - 10
     - Small faults: follower current source short at 0.13 V and 85 C, a PTAT drop in ``baseline``, a DC
       stand-in for 50 fC, two outputs named ``out``, a long linearity run.
     - minor
     - Follower source at 5 UT or more, a flat drop, headroom from a real 50 fC pulse, ports renamed, pulses
       400 ns apart.
     - linearity, headroom and function benches
   * - R1
     - At slow_cold and 1.08 V the cascode gate node (x + Vgs2) can leave the regulation amplifier's PMOS
       load 40 to 130 mV, so its gain collapses while the stack rows still pass.
     - serious
     - The regulation amplifier runs at a fixed current density behind a PMOS level shift, and the cascode gate
       node sits at 0.56 to 0.66 V. The regulation amplifier, its cascode and its load are part of the headroom
       figure, and a row of the project's own holds them at 0 mV or more.
     - headroom bench (stack_saturation and the regulation_saturation row) at every corner
   * - R2
     - A DC lift of the output through Rf does not raise x, so M1 stays starved at fast_hot, and a replica
       without the lift moves the shaper baseline by k times the lift.
     - serious
     - x = Vgs,A - Vsg,LS stays at 0.18 to 0.22 V because the N and P thresholds move together. The lift, drawn at
       a tap of Rf, only restores M2's Vds, and the replica carries a matched scaled lift. A row of the project's
       own holds the replica within 10 mV of the output.
     - headroom bench (stack_saturation, replica_tracking row) at every corner

Cases checked and found to close: start-up from 0 V, leakage (0.1 mV), Zin at slow_cold, the phase margin at
47 pF, power, and the ENC arithmetic of M1, Rf and the leakage.

Review of the channel before drawing the core
---------------------------------------------

Before the preamplifier core was drawn, the first-cut channel was reviewed again against its schematic runs, the
mismatch runs, the margins that the headroom bench prints and the wire loads that the drawing adds. Entries 2.1
to 2.7 below are its findings, each repaired at its cause. Figures are from schematic runs unless an entry names
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - The pole-zero leaves a tail: a 10 fC pulse is still 1.07 % of its peak 150 ns after the peak at tt and
       2.04 % at slow_hot (2.26 % at the ff, 85 C, wcs crossing). Rpz·Cc was 54 ns against a preamplifier
       decay of 63 ns at tt in the channel, because the finite loop gain lengthens Rf·Cf, most at slow_hot.
     - serious
     - Rpz·Cc matched to the decays fitted in the channel, as a ratio to Rpz·Cc of the same corner (1.14 at
       slow_cold to 1.23 at slow_hot), at their middle: Rpz 54 to 62 kOhm, Rs and Rfb retuned for the same
       7.5 ns and the gain. The tail is now 0.21 to 0.38 % at the corners and at most 0.60 % at the crossings.
       With the core extracted it is 0.17 to 0.48 % at the corners (pulse bench), so the match was kept.
     - pulse bench, row ``pulse_tail`` of the project's own (at most 1 %) at every corner, with tests of the
       figure on synthetic pulses
   * - 2.2
     - The gain under mismatch spreads with a sigma of 1.24 % at slow_cold (100 samples, -4.6 to +3.0 %), and
       the ff, 1.32 V, -30 C crossing sits 2.3 % under the maximum, so the spread crosses it.
     - serious
     - The cause is the input transistor's bias current: the gain moves 0.27 % for each 1 % of it (its gm sets the
       preamplifier's rise, which the 7.5 ns shaper sees as ballistic deficit), and it carries the mismatch of
       the reference core's diode and PMOS mirror and of the split source's mirror in the preamplifier bias.
       Those devices now have four times their area, Rs and Rfb are 1 um strips, and the gain is centred 4.3 %
       inside both limits. Sigma is 0.69 % (100 samples, -2.2 to +1.7 %).
       The drawn core took about 1 % off the gain, and Rfb was raised 1 % to centre it again with the core
       extracted: 2.66 mV/fC at slow_hot and 3.31 at the crossing, 4.2 and 4.0 % inside the limits.
     - ``conversion_gain_mismatch`` at slow_cold and fast_hot; 20 samples at the ff_cold crossing in
       doc/crossings.rst
   * - 2.3
     - In 50 seeds at slow_hot the stack margin fell from 48 to 17 mV, and the replica offset reached 10.5 mV at
       fast_hot. The load cascode set the least margin, because the lift drop and the cascode gate diode both
       follow the bias current, and the two lift sinks set most of the replica offset.
     - serious
     - Rf tap lowered and lift sink widened (drop 0.27 to 0.20 V), cascode, vbn and lift references at four
       times their area, replica at twice its current with M1's and M2's finger widths and a lift equal to the
       main one. 57 mV or more in 20 seeds, replica offset within 7.3 mV.
     - stack_saturation_mismatch (20 seeds at slow_cold and slow_hot), replica_tracking at every corner
   * - 2.4
     - The headroom bench printed the OTA tail and follower source margins, but no row read them, and the
       follower source kept 23.6 mV at fast_hot.
     - serious
     - Two rows of the project's own at 0 mV or more, and the follower at two thirds of its replica's current
       density (48 mV at fast_hot).
     - ota_tail_saturation and follower_source_saturation at every corner, output margins on the linearity bench
   * - 2.5
     - The cascode loop kept 54.1 degrees at slow_cold with 20 fF on x. Drawn, x carries about 0.2 pF along M1's
       drain strips, and the ss, bcs crossing shrinks the regulation capacitor, which left 52 degrees there.
     - serious
     - Wire loads set to the drawing (0.2 pF on x and on in, 60 fF on out, 30 fF on regulation) and the
       regulation capacitor raised from 250 to 660 fF: 64 degrees or more.
     - cascode_phase_margin at every corner on the extracted core (61.6 degrees or more, loop bench), and the ss, bcs crossing run
   * - 2.6
     - The baseline filter XCfilt is 40 pF (26,600 um2 of cap_cmim, more than the rest of the channel's
       capacitors together) behind about 1 kOhm, and cutting it to 0.6 pF did not move the output noise.
     - minor
     - Shown to do nothing that a row needs: ENC moved by 0.2 e-, start-up by 0.1 us (faster when small), and
       the supply coupling of the output only between 0.3 and 3 MHz, below the shaper's band. It is now 0.6 pF
       (400 um2).
     - noise bench (enc) and function bench (startup) at every corner; supply coupling in design notes
   * - 2.7
     - Magic gives one device a finger, about 900 in the drawn core against 88 in the whole first-cut channel, so
       a 600 ns pulse run takes about 50 s instead of 7 s and the whole sign-off run took 39 minutes on 8 cores,
       12 of them waiting on one mismatch sample at slow_cold that crawled through its operating point.
     - serious
     - The function bench keeps fine steps over its pulses only, the pulse, noise and headroom benches start
       their signal at 50 ns, and every operating point starts with gmin stepping from zero (noopiter).
     - CI time of the whole run (about 20 minutes), recorded in the design notes

Review of the signed-off channel
--------------------------------

After the drawn core, the model and the datasheet were signed off, the channel was reviewed once more with runs
that the sign-off did not make: the core extracted with its wiring resistance, the cascode loop with no
detector, a package model, supply dropouts and ac on vdd. Entries S1 to S8 and S10 to S13 below were repaired in
the core's drawing, its ports, the bias, the benches, the model and the documents. Entry S9 is open: its bench
and row stand, and the row is not met.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Extracted with its wiring resistance, the core lost 16 to 23 % of the channel's gain, and ENC rose to
       2379 to 3059 e-, Zin to 206 to 262 ohm, the tail to 1.05 to 1.74 %, the replica offset to 19 to 37 mV,
       and the stack margin fell to -79 mV at fast_hot. M1's sources sat 36 mV above the vss port (about 17 ohm
       shared by 2 mA), and the split source's sources 84 mV below the head of XRS. The capacitance-only
       sign-off saw none of it.
     - serious
     - The core is drawn again from a current table, with widths and cut arrays within the kit's current
       limits. M1's sources reach the new vssin pin through a TopMetal1 comb over the array (0.2 to 0.3 mV at
       tt), XRS sits on top of XMPS (0.4 to 0.6 ohm to its sources), both rails carry Metal5 and TopMetal1
       straps, and the bias pins sit on their devices' trunks. Gain and ENC with resistance are within 1 and
       2.5 % of the capacitance-only view.
     - signoff/galpeak_rc.toml at the four corners, signoff/preamp.toml with wiring resistance
   * - S2
     - The split source's 1.8 mA ran on 0.3 um Metal3 and single via3 and via4 cuts, over the kit's current
       limits.
     - serious
     - As S1. The layout script fails when a wire or cut array on a current path exceeds 2 mA a um of width
       or 0.4 mA a cut.
     - current table and its checks in layout/preamp.py; RC view
   * - S3
     - M1's centre fingers were 24.3 um from a tie. The latch-up rule asks for 20 um from any part of an N+
       active, and the kit's deck tests whole polygons, so it passed.
     - serious
     - M1 is drawn in three columns with p+ tie columns between them, and the script measures every N+
       active against the nearest tie.
     - assertion in layout/preamp.py; drc
   * - S4
     - The replica's parts were not matched in the drawing: XRF1R 155 um from XRF1, the lift sinks stacked
       19 um apart, M1R under the output MIM while most of M1 was not. No mismatch run sees such offsets, and
       the replica window is 10 mV.
     - serious
     - XRF1R beside XRF1 in one Rf array with dummy strips, the lift sinks interleaved in rows so that their
       centroids coincide across the array, and the same TopMetal1 and Metal5 comb over M1R as over M1.
     - replica_tracking in both views
   * - S5
     - The layout fault's Cf-half wire crossed the other half's top plate, so the patch shorted out to
       feedback instead of halving Cf.
     - serious
     - Each Cf half has its own tab to the out track and crosses no other MIM. In the fault's extraction out
       and feedback stay apart, and LVS finds XCF1 at half its area.
     - the layout fault of signoff/preamp.toml
   * - S6
     - The cascode loop was measured with 47 pF only. With no detector it kept 53.2 degrees at slow_cold
       (61.7 with 47 pF), and the margin was read at the first unity crossing only.
     - serious
     - The loop bench breaks the cascode loop at 0 and 47 pF, reads every loop at its worst unity crossing
       and prints its gain margins. The load runs twice the current through M2 (XMPL twice as wide, M2 a third wider) and XCR is twice its area: 63.5 degrees or more with the core extracted for capacitance and 65.9 with its wiring resistance, the worse detector at the worst corner (slow_cold).
     - cascode_phase_margin, the worse of the two cases, in both views
   * - S7
     - M1's source and the output stage shared vss. With 1 nH and 0.5 ohm in each supply pin and the detector
       returned at the board, the gain rose 1.9 to 2.4 % from microvolts of vss bounce through the 47 pF
       detector.
     - serious
     - An input ground pin, vssin, for M1, its replica and the detector, and a package bench with a second
       channel on the same pins. With vssin alone the gain shift was 1.34 to 2.31 % and the crosstalk 1.45 to
       2.47 % over the corners, because the vss bounce still reached M1 through its body and M1's own current
       change dropped across the vssin bond. Entry W1 carries on from here.
     - package_gain_shift and package_crosstalk
   * - S8
     - After a supply dropout of 1 to 3 us the bias filters' bypass is not re-armed, and 10 us after the
       return the gain is 2.48 mV/fC at slow_cold.
     - serious
     - XMDR, a PMOS from the release delay to vdd, discharges the delay into a falling supply, so the bypass
       closes again on every return. After dropouts of 1, 3 and 20 us the channel starts within 3.4 to 7.3 us
       with the cold start's gain at the four corners.
     - startup and function rows over the dropout cases
   * - S9
     - The output follows vdd at -1.4 dB at 12.6 MHz, and 1 mV rms of supply noise from 1 to 100 MHz gives
       about 1,100 e-. No bench measures it.
     - serious
     - Open: a supply bench now measures it (-2.08 to 0.58 dB, 1295 to 1589 e- as built). The filter strips of
       the preamplifier bias's PMOS gate lines lie over an n-well on vdd, and the load cascode's gate line has
       8 pF, which brought the rejection to 2.69 to 6.27 dB and the charge to 874 to 1025 e-. The rest comes from
       the preamplifier's PMOS current sources, chiefly the split source's output conductance, and from the
       baseline at 1 MHz, which need a redesign (design notes, Supply rejection). The row stands in
       signoff/pending.
     - supply_rejection (supply bench, at least 20 dB from 1 to 100 MHz) in both views
   * - S10
     - The model fits the shaper, the follower and every noise density from runs of the whole channel, the
       same runs it is then compared with.
     - serious
     - Each block has its own deck: the open loop, the closed-loop preamplifier with the shaper as load (input
       noise at 0 and 47 pF, operating point, output impedance), the shaper alone driven through a network
       fitted to that impedance, and the follower alone into 2 pF. The channel's noise and 10 fC pulse are only
       compared with. Peak error 0.17 to 0.52 %, model ENC within -0.1 to +0.8 % of the transistors' (design
       notes, channel model).
     - model_agreement, model_enc and model_nonlinearity at the four corners; a bench test that the channel
       runs move no model parameter
   * - S11
     - Six of twelve one-line slips planted in the model passed its tests.
     - serious
     - pytest.approx's default absolute tolerance of 1e-12 had made every noise density comparison pass; the
       model tests now use none. Known answers from closed forms for every white and 1/f ENC term through
       CR-RC, the noise fits on spectra written from device noise, the sweeps' gain error and deviation, and the
       transistors' peaking time. Each of the six slips, planted alone in a copy, fails the tests.
     - tests/test_model.py, tests/test_model_bench.py
   * - S12
     - The crossings record lists the model rows as not run, and the datasheet lacks per-block power,
       instantiation, the detector range and the noise densities.
     - minor
     - The model bench runs at the four crossings with the others (doc/crossings.rst). The datasheet gives the
       supply current of each block at the corners and crossings from the power bench's probed copy of the
       channel, how to instantiate the channel and its extracted core, the detector range with its phase
       margins and ENC, the input-referred noise densities from the model's block decks, and the supply, dropout
       and package figures.
     - power bench (block split, checked against the channel's own current), make crossings
   * - S13
     - The fitted Rf (133 kOhm) exceeds the drawn 114 kOhm, and the model's decay is shorter than its Rf·Cf.
     - minor
     - Measured: the lift sink's output conductance (17.8 uS at tt) and its Cgd onto the filtered liftbias make
       Rf a T network of 127.5 kOhm at 1 kHz and 132.5 kOhm in band at tt, against 113.6 kOhm without the sink.
       The decay is about 5 % shorter than Reff·Cf because the open loop's dominant pole (85 ns) is slower than
       the decay. Cell comments, design notes and datasheet corrected; no circuit change.
     - the open-loop deck's feedback admittance, which the model reads as Rf at every corner

Review of the redrawn core
--------------------------

After the core was redrawn from its current table, with the input ground and the view with wiring resistance in
CI, the review ran the channel with the core's wiring resistance at eight skew and crossing corners and under 20
mismatch seeds, reran CI in a clean clone, and ran the replica loop, the layout fault and the tie check in a
copy. The view with resistance held every row there. The entries below were repaired except W1, whose gain shift
row stays open, and W4, which asked for no change.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Two channels on shared 1 nH, 0.5 ohm pins moved the gain 1.34 to 2.31 % and cross-talked 1.45 to
       2.47 %. M1's charging current crossed the vssin bond, and the follower's and shaper's return currents
       bounced vss, which M1's body sees.
     - serious
     - The follower moved to a supply pair of its own, vddo and vsso, and XCO and XCR return to vssin in the
       schematic and the drawing. Every pad has one bond in the package bench and each supply pair its own
       100 pF. The crosstalk row is met at every corner (0.51 to 0.86 %). The gain shift row is not: 0.50 to
       0.78 %, from the charge that the output node sends out of the core through the vssin bond. The shaper on
       vddo and vsso as well made it worse. The attempts are in the design notes, and the row stands in
       signoff/pending.
     - package_gain_shift (pending), package_crosstalk
   * - W2
     - CI took 34 min 43 s on 8 cores against the 30 minutes asked.
     - minor
     - make check runs the three configurations side by side on five, three and one cores, where it ran them
       one after another. The benches, rows and corners are unchanged. CI of a clean clone at commit f6f13e7
       took 19 min 37 s on 8 cores.
     - CI time
   * - W3
     - The view with resistance copies the locked limits row by row, so a later change of the lock would not
       reach it.
     - minor
     - A test compares every row that signoff/galpeak_rc.toml copies with signoff/galpeak.limits.toml, and
       fails on a locked row of its benches that it leaves out.
     - tests/test_limits.py
   * - W4
     - The stack margin (16.9 mV in 20 seeds at fs, 1.08 V, 85 C) and the replica offset (8.48 of 10 mV at
       slow_hot) are the thinnest figures under mismatch with resistance.
     - minor
     - No change asked. The move of the output stage to its own pins changed neither.
     - stack_saturation_mismatch, replica_tracking
   * - W5
     - The replica (M1R, M2R, XMPR, with XRF1R and XCFR back to its gate) is a feedback amplifier that no bench
       broke, and it kept 46.1 to 48.1 degrees.
     - serious
     - The core has a port pair on the replica's gate (replicagate and replicafeedback), which the channel
       joins and the loop bench breaks in a channel copy of its own. XCFR went from 10 to 80 fF, a lead zero
       with XRF1R near the crossover: 62.8 degrees or more in both views at the four corners.
     - replica_phase_margin (a row of the project's own), both views
   * - W6
     - The load's landings and M1's vssin stacks were rated over more fallers and stacks than carry their
       current, and the trunk table held currents from before the load current was doubled, so neither check
       could fail.
     - serious
     - The current table lists each device's current, the trunk and track currents are taken from it, and each
       landing is rated at its own block's current over that block's trunks. The load track is 1 um wide, so
       each faller lands on two cuts. rated() and tie_distance() have known-answer tests, and tie_distance()
       now adds the 0.18 um that its sampling grid can miss.
     - tests/test_layout.py; the checks in layout/preamp.py
   * - W7
     - The loop measurement raised when a loop's phase never reached -180 degrees, which would have dropped
       every loop row at that corner over a figure with no row.
     - minor
     - Such a loop now has an unbounded gain margin, which the bench writes to its details and does not print
       as a figure. A missing or garbled table, or any other figure that is not finite, still fails.
     - tests/test_measure.py

Review of the channel on a real supply
--------------------------------------

After the dropout start-up, the supply bench, the model from block decks and the output stage's own supply pair
were in place, the channel was reviewed with sags that stop short of 0 V, a skew between vdd and vddo, a reading of
the supply paths and the CI time. Entries X1, X2 and X4 were repaired together with the drawing of every leaf,
and X5 in the datasheet. Entry X3 is open: its row stands and is not met.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A supply sag that does not reach 0 V left the filter bypass open: at slow_cold with 1 us ramps and 2 us
       low, a sag to 0.6 V settled the output 12.2 us after the return and one to 0.8 V the supply current in
       11.7 us. XMDR conducts only when vdd falls a threshold below delay, while the filter capacitors drag the
       gates with vdd.
     - serious
     - A watch in preamp_bias compares the split source's filtered gate with its reference and discharges delay
       when the filtered side falls about 30 mV behind, as it does in every sag and dropout, so the bypass
       re-arms from the state of the filters rather than from the depth of the dip. The function bench runs
       sags to 0.6 and 0.8 V held 2 us and a 20 us ramp down to 0 V at every corner.
     - startup (the slowest of seven cases) and function rows at every corner
   * - X2
     - With vdd at 1.32 V and vddo at 1.08 V at slow_cold the output sat 6 mV under vddo, the follower's current
       fell from 137 to 31 uA and 10 fC gave 0.87 mV/fC, because the baseline followed vdd while the follower's
       source hangs from vddo.
     - serious
     - The baseline's drop in the bias cell hangs from vddo, so the output keeps its distance from the follower's
       own rail. The channel allows vdd and vddo 0.1 V apart either way (at 0.24 V the nonlinearity reached
       1.25 % at fast_hot), and the datasheet's operating conditions say so.
     - skew_output_margin and skew_nonlinearity (rows of the project's own) on the skew bench at every corner
   * - X3
     - Splitting the supply by block named the split source's output conductance as the residual, but each PMOS
       is held by its gate, source and well moving together with vdd, and what is left comes in through the
       drains: the drain-side capacitance of the load that the core needs may alone use the 20 dB budget.
     - serious
     - Open: the supply bench and its row stand, and the row is not met. The terminal-by-terminal analysis and
       its bound are not made yet.
     - supply_rejection (pending, both views)
   * - X4
     - CI took 28 min 57 s in a clean clone; the package and function benches were the longest, and drawing the
       other leaves would slow every bench.
     - minor
     - The capacitance-only view simulates each leaf's extraction with its parallel fingers merged into
       multiplied devices, which the models treat exactly as separate fingers; the small-signal decks take their
       operating point by source stepping; the function and power decks take steps of up to 100 ns during
       start-up; make check runs the configurations in three lanes. No row, bench or corner is dropped.
     - CI time of the whole run (19 min 12 s at commit 0b93a36), in the design notes
   * - X5
     - The datasheet gave vddo as the follower's supply alone, at 0.21 mA, and most leaves as schematics.
     - minor
     - Pins and Supply current put the baseline drop on vddo, without pin currents; every leaf is stated drawn.
     - words only, no run
