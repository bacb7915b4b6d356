# galpeak

galpeak is a charge-readout channel for one silicon pad of a calorimeter (47 pF, up to 1 nA leakage) on IHP
SG13G2 at 1.2 V, built from sg13_lv devices alone. A regulated-cascode charge preamplifier with an NMOS input
(Cf = 0.5 pF in parallel with Rf of about 114 kOhm) feeds a pole-zero cancelled CR-RC shaper on a folded-cascode
OTA, and a PMOS source follower drives the 2 pF output. A constant-gm reference with start-up biases every
block. A charge of electrons gives a falling pulse of 3 mV/fC at the output that peaks about 20 ns after the
signal starts.

```
 pad (bench sensor)      preamp                              shaper                             follower
 47 pF | 1 nA | i(t) in ─► M1 + regulated cascode ─preout──► Cc‖Rpz + Rs ─► folded-cascode OTA ─shaped─► PMOS SF ─► out ── 2 pF
                     ▲    Cf 0.5 pF ‖ Rf 114 kOhm             Rfb ‖ Cfb, DC copy network at plus
                     └── feedback
 bias: constant-gm reference with start-up ──► ipreamp, iota, ifollower; baseline from vddo
 supply pads             vdd vss vssin                       vdd vss                            vddo vsso
```

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, results at every corner and under
mismatch, the main curves, the area and what the move to 1.2 V changed in the design.

Every leaf of the channel is drawn, each by a short script in `layout/` that places its devices from a current
table and imports its helpers from `layout/drawing.py`: the constant-gm reference (`bias`), the core's bias with its
filters (`preamp_bias`), the preamplifier core (`preamp`), the shaper's network (`shaper_network`) and its OTA
(`ota`), and the follower. Every channel bench simulates all of them extracted: with capacitance only in
`signoff/galpeak.toml`, with its mismatch rows and faults, and with Magic's wiring resistance too in
`signoff/galpeak_rc.toml` at the four corners (the network, which has no MOS, with capacitance only). Each leaf has
a configuration of its own with zero DRC errors with the kit's deck, an LVS match, its extraction and one row on
the block alone, and `layout/channel.py` assembles the leaves in one row with straps from a table, which
`signoff/channel.toml` checks whole: DRC, LVS against `cells/channel.spice` and the 10 fC gain of the channel
extracted flat. `make layout` also holds every leaf and the channel to the kit's spacing rules for wide lines
(M1.e, M1.f, Mn.e and Mn.f) with `layout/wide_spacing.py`, since the kit's deck as `signoff` runs it does not report
them (Known issues). M1 and its replica return to their own pin, `vssin`, to which the detector returns, the
follower runs on a supply pair apart from the other blocks, `vddo` and `vsso`, and `vddo` also feeds the bias
cell's baseline drop. A planted layout fault (a Cf half wired to the feedback track) must fail the core's LVS.
The assembled channel is 967.2 um by 164.0 um, 0.159 mm2.

![drawn channel](doc/channel.png)

A Python model of the channel (`model/`) is built at each corner from block simulations of the same netlist, with
every leaf extracted: the preamplifier's open loop, input capacitance and feedback admittance, its input noise at 0
and 47 pF, and the shaper and follower each alone with its transfer, noise and DC curve. The model bench prints
its 10 fC peak against the transistors' (row model_agreement), and its gain error, nonlinearity and ENC beside the
transistors' figures. `make model-sweeps` runs it over detector capacitance and charge and records the result in
`doc/model_sweeps.rst`. Two planted circuit faults must fail their rows in the sign-off run: a pole-zero resistor
at the wrong width (pulse_tail) and a bias filter capacitor on the wrong side of its resistor (model_enc); both
patch a schematic, and their build step redraws and extracts the leaf.

The channel is also run on a real supply. The function bench starts it from 0 V, again after supply dropouts of 1,
3 and 20 us, after sags to 0.6 and 0.8 V and after a slow ramp down, and the start-up row takes the slowest case.
The skew bench holds the output margins with vdd and vddo 0.1 V apart either way. The supply bench puts ac on vdd
and vddo and holds the rejection from 1 to 100 MHz to 20 dB, a row of the project's own, which is not met and
stands in `signoff/pending`. The power bench also gives the supply current of each block.

The rows below are those of `signoff/galpeak.limits.toml` and `signoff/preamp.limits.toml`, plus the project's
own rows in `signoff/galpeak.toml` and in the configurations of the drawn leaves and the assembled channel. Each
names the netlist it was met on. A row still open is listed with its reason in `signoff/pending`, and the runs at
the crossings of the specification's ranges are in `doc/crossings.rst`.

<!-- results start -->
From `signoff run` of signoff/galpeak.toml (every leaf extracted for capacitance, with its parallel fingers merged, 20 mismatch seeds at the corners that each mismatch row names), signoff/galpeak_rc.toml (every leaf extracted with its wiring resistance but the shaper network, nominal devices), signoff/preamp.toml and the configurations of the other drawn leaves (each leaf alone, with wiring resistance but the shaper network) and signoff/channel.toml (the assembled channel extracted flat, at tt), the CI run of a clean clone at commit 0b93a36, at tt, slow_cold, slow_hot and fast_hot. Every configuration but the two views of the channel ended SIGNOFF PASS. galpeak ended SIGNOFF OPEN with package_gain_shift and supply_rejection missed, and galpeak_rc ended SIGNOFF OPEN with supply_rejection missed. Each missed row stands in signoff/pending. The worst value is the one nearest its limit.

| row | limit | tt | worst (where) | tt, with resistance | worst, with resistance (where) | status |
|---|---|---|---|---|---|---|
| conversion_gain | >= 2.55 and <= 3.45 mV/fC | 3.012 | 2.689 (slow_hot) | 2.983 | 2.663 (slow_hot) | met, every leaf extracted; with resistance met |
| peaking_time | >= 14 and <= 26 ns | 20.45 | 24.71 (slow_cold) | 20.64 | 24.89 (slow_cold) | met, every leaf extracted; with resistance met |
| nonlinearity | <= 1 % FS | 0.05668 | 0.1496 (fast_hot) | 0.05894 | 0.1415 (fast_hot) | met, every leaf extracted; with resistance met |
| output_low_margin | >= 0.1 V | 0.8667 | 0.7545 (slow_hot) | 0.8695 | 0.7571 (slow_hot) | met, every leaf extracted; with resistance met |
| output_high_margin | >= 0.1 V | 0.1819 | 0.1819 (tt) | 0.1805 | 0.1805 (tt) | met, every leaf extracted; with resistance met |
| stack_saturation | >= 0 mV | 72.92 | 42.98 (slow_cold) | 70.32 | 41.5 (slow_cold) | met, every leaf extracted; with resistance met |
| enc | <= 2400 e- rms | 1931 | 2198 (slow_hot) | 1971 | 2236 (slow_hot) | met, every leaf extracted; with resistance met |
| enc_typical_stretch | <= 1800 e- rms | 1931 | 1931 (tt) | 1971 | 1971 (tt) | stretch, not met, every leaf extracted; with resistance stretch, not met |
| input_impedance | <= 250 ohm | 141.9 | 177.7 (slow_cold) | 145.3 | 181.3 (slow_cold) | met, every leaf extracted; with resistance met |
| preamp_phase_margin_cdet0 | >= 50 deg | 69.86 | 66.31 (slow_cold) | 71.18 | 68.32 (slow_cold) | met, every leaf extracted; with resistance met |
| preamp_phase_margin_cdet47 | >= 50 deg | 95.17 | 94.22 (slow_cold) | 94.97 | 94.09 (slow_cold) | met, every leaf extracted; with resistance met |
| cascode_phase_margin | >= 50 deg | 63.75 | 61.09 (slow_cold) | 68.97 | 66.68 (slow_cold) | met, every leaf extracted; with resistance met |
| shaper_phase_margin | >= 50 deg | 88.27 | 87.77 (slow_cold) | 89.25 | 88.93 (slow_cold) | met, every leaf extracted; with resistance met |
| power | <= 5 mW | 4.332 | 4.332 (tt) | 4.259 | 4.259 (tt) | met, every leaf extracted; with resistance met |
| function_typical | >= 2.55 and <= 3.45 mV/fC | 3.012 | 3.012 (tt) | - | - | met, every leaf extracted |
| function | >= 2.55 and <= 3.45 mV/fC | 3.012 | 2.689 (slow_hot) | - | - | met, every leaf extracted |
| startup | <= 10 us | 6.081 | 8.095 (slow_cold) | - | - | met, every leaf extracted |
| model_agreement | <= 3 % | 0.2317 | 0.555 (fast_hot) | - | - | met, model from every leaf extracted |
| overload_recovery_stretch | <= 1 % FS | 6.586 | 20.49 (slow_cold) | - | - | stretch, not met, every leaf extracted |
| output_high_margin_mismatch | >= 0.1 V | - | 0.1757 (slow_cold sample 11) | - | - | met, every leaf extracted |
| output_low_margin_mismatch | >= 0.1 V | - | 0.7509 (slow_cold sample 8) | - | - | met, every leaf extracted |
| nonlinearity_mismatch | <= 1 % FS | - | 0.04539 (slow_cold sample 11) | - | - | met, every leaf extracted |
| conversion_gain_mismatch | >= 2.55 and <= 3.45 mV/fC | - | 2.68 (slow_cold sample 5) | - | - | met, every leaf extracted |
| stack_saturation_mismatch | >= 0 mV | - | 38.37 (slow_cold sample 14) | - | - | met, every leaf extracted |
| regulation_saturation | >= 0 mV | 136.1 | 73.99 (fast_hot) | 139.1 | 78.45 (fast_hot) | met, every leaf extracted; with resistance met |
| replica_tracking | <= 10 mV | 1.876 | 3.881 (slow_hot) | 3.456 | 5.404 (slow_hot) | met, every leaf extracted; with resistance met |
| ota_tail_saturation | >= 0 mV | 190 | 82.3 (slow_hot) | 187.6 | 79.95 (slow_hot) | met, every leaf extracted; with resistance met |
| follower_source_saturation | >= 0 mV | 63.38 | 40.49 (fast_hot) | 61.95 | 38.25 (fast_hot) | met, every leaf extracted; with resistance met |
| replica_phase_margin | >= 50 deg | 65.85 | 65.41 (fast_hot) | 66.26 | 65.74 (fast_hot) | met, every leaf extracted; with resistance met |
| pulse_tail | <= 1 % | 0.2338 | 0.37 (slow_cold) | 0.239 | 0.3571 (slow_hot) | met, every leaf extracted; with resistance met |
| supply_rejection | >= 20 dB | 2.544 | 0.7859 (fast_hot) | 2.679 | 0.9441 (fast_hot) | pending, every leaf extracted; with resistance pending |
| model_enc | <= 2400 e- rms | 1944 | 2197 (slow_hot) | - | - | met, model from every leaf extracted |
| model_nonlinearity | <= 1 % FS | 0.04633 | 0.09792 (fast_hot) | - | - | met, model from every leaf extracted |
| package_gain_shift | <= 0.5 % | 0.5821 | 0.7652 (fast_hot) | - | - | pending, every leaf extracted |
| package_crosstalk | <= 1 % | 0.6335 | 0.8041 (fast_hot) | - | - | met, every leaf extracted |
| skew_output_margin | >= 0.1 V | 0.1836 | 0.1828 (fast_hot) | - | - | met, every leaf extracted |
| skew_nonlinearity | <= 1 % FS | 0.06141 | 0.3385 (fast_hot) | - | - | met, every leaf extracted |
| preamp_input_impedance | <= 250 ohm | 143 | 178.3 (slow_cold) | - | - | met, extracted layout with wiring resistance |
| preamp_bias_gate_settling | <= 10 us | 3.427 | 5.266 (slow_cold) | - | - | met, extracted layout with wiring resistance |
| bias_preamp_current | >= 9.7 and <= 37 uA | 19.49 | 12.26 (slow_cold) | - | - | met, extracted layout with wiring resistance |
| ota_gain_bandwidth | >= 300 MHz | 406.2 | 312.5 (slow_cold) | - | - | met, extracted layout with wiring resistance |
| copy_tracking | >= 0.99 and <= 1.01 ratio | 0.9997 | 1.002 (slow_cold) | - | - | met, extracted layout |
| follower_gain | >= 0.865 V/V | 0.9051 | 0.8995 (slow_hot) | - | - | met, extracted layout with wiring resistance |
| assembled_gain | >= 2.55 and <= 3.45 mV/fC | 3.016 | 3.016 (tt) | - | - | met, extracted layout |
<!-- results end -->

## Using it

Two commands set the project up and check it on a fresh machine with the tools below:

```
make          # simulates the channel at typical: pulse, power and noise benches
make check    # the tests, the drawn leaves, every sign-off configuration in three lanes, signoff/pending
```

`make layout` draws every leaf and the assembled channel into `build/gds/` (gdstk, with KLayout for the kit's
resistors and MIMs), `make merged` extracts the leaves with Magic and merges their parallel fingers for the
capacitance-only view, and `make layout-plot` renews `doc/layout.png` (the core) and `doc/channel.png`. `make plots` runs the benches that the
datasheet's plots need and redraws them in `doc/` (never in CI), with the model's ENC curve from
`make model-sweeps`, which must run first. `make gmid` remakes the gm/ID
tables in `gmid/tables/` from ngspice sweeps, `make bench BENCH=loop CORNER=slow_cold` runs one bench at one
corner, and `make crossings` runs every bench once at the four crossings of `crossings/galpeak.toml` (never in
CI; the figures are in `doc/crossings.rst`).

The project needs these tools, which CI expects on the machine:
- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout, which draws the kit's resistor and MIM PCells and runs the kit's DRC deck, and Magic and Netgen, which
  signoff uses for LVS and extraction.
- Python 3.11 or later with NumPy, pytest, gdstk and matplotlib (CI installs them in a virtual environment).
  CI does not run `make plots`, but its tests draw the plots from small tables.

## Known issues

- The kit's KLayout deck, which `signoff` runs for each layout's DRC, measures the spacing rules for wide lines
  (M1.e, M1.f, Mn.e, Mn.f) between a metal and its own wide part, and reports no fault where two lines that are
  both wide sit closer than the rule, such as two Metal2 lines about 1.1 um wide and 0.21 um apart. `make layout` runs
  `layout/wide_spacing.py`, which measures these rules between the lines themselves, on every drawn leaf and the
  channel, and fails on any fault; it finds none in them now, and `tests/test_wide_spacing.py` holds it to known
  answers.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: leaves bias, preamp, preamp_bias, ota, shaper_network, follower; parents shaper and channel |
| layout/ | one gdstk script a leaf, the helpers they share, the channel's assembly, the PCell step, the check of the wide-line spacing rules, the finger merge and the plot |
| benches/ | the sensor model, one ngspice deck a bench, and `measure.py`, which turns their tables into figures |
| gmid/ | the gm/ID sweep, its tables and the look-up used to size the devices |
| model/ | the Python model of the channel, its fits, the model bench with its block decks, and the sweeps |
| signoff/ | the sign-off configurations of the channel, of each drawn leaf and of the assembly, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which adds four corners to the sign-off configuration |
| doc/ | datasheet with its plots, design review, design notes, crossing runs, and the results, plot and area scripts |
| tests/ | pytest of the measurements and the model, with known-answer decks in tests/cases/ and the planted faults in tests/faults/ |

Each deck prints its figures through `benches/measure.py`, which fails when a table is missing or garbled or
when a pulse or loop does not look as it must. `benches/headroom.sp` is generated from the cell files by
`benches/make_headroom.py`.
