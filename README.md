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
 bias: constant-gm reference with start-up ──► ipreamp, iota, ifollower, baseline
```

## Results

The preamplifier core (`cells/preamp.spice`) is drawn by `layout/preamp.py` and every channel bench simulates it
extracted (Magic, capacitance only), with the other cells as schematics with estimated wire loads. The core alone
is judged in `signoff/preamp.toml`: zero DRC errors with the kit's deck, an LVS match, its extraction, and its input
impedance with its bias, the detector and the shaper as load. A planted layout fault (a Cf half wired to the
feedback track) must fail its LVS. The drawing is 23,173 um2 (171.1 um by 135.5 um).

![drawn preamplifier core](doc/layout.png)

The rows below are those of `signoff/galpeak.limits.toml` and `signoff/preamp.limits.toml`, plus the project's
own rows in `signoff/galpeak.toml`. Each names the netlist it was met on. A row still open is listed with its
reason in `signoff/pending`, and the runs at the crossings of the specification's ranges are in
`doc/crossings.rst`.

<!-- results start -->
From `signoff run signoff/galpeak.toml -j 4` on the schematic at commit 9eae06b (the cells of the second review; later commits changed only documents): tt, slow_cold, slow_hot and fast_hot, and 20 mismatch seeds at the corners that each mismatch row names. The worst value is the one nearest its limit.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| conversion_gain | >= 2.55 and <= 3.45 mV/fC | 2.97 | 2.66 (slow_hot) | met, schematic |
| peaking_time | >= 14 and <= 26 ns | 19.46 | 16.32 (fast_hot) | met, schematic |
| nonlinearity | <= 1 % FS | 0.08693 | 0.2796 (fast_hot) | met, schematic |
| output_low_margin | >= 0.1 V | 0.8853 | 0.7711 (slow_cold) | met, schematic |
| output_high_margin | >= 0.1 V | 0.1652 | 0.1631 (fast_hot) | met, schematic |
| stack_saturation | >= 0 mV | 72.8 | 42.3 (slow_hot) | met, schematic |
| enc | <= 2400 e- rms | 1898 | 2156 (slow_hot) | met, schematic |
| enc_typical_stretch | <= 1800 e- rms | 1898 | 1898 (tt) | stretch, not met, schematic |
| input_impedance | <= 250 ohm | 137.2 | 172.2 (slow_cold) | met, schematic |
| preamp_phase_margin_cdet0 | >= 50 deg | 69.55 | 66.3 (slow_cold) | met, schematic |
| preamp_phase_margin_cdet47 | >= 50 deg | 95.79 | 94.93 (slow_cold) | met, schematic |
| cascode_phase_margin | >= 50 deg | 56.32 | 54.06 (slow_cold) | met, schematic |
| shaper_phase_margin | >= 50 deg | 81.04 | 81.04 (tt) | met, schematic |
| power | <= 5 mW | 3.942 | 3.942 (tt) | met, schematic |
| function_typical | >= 2.55 and <= 3.45 mV/fC | 2.98 | 2.98 (tt) | met, schematic |
| function | >= 2.55 and <= 3.45 mV/fC | 2.98 | 2.666 (slow_hot) | met, schematic |
| startup | <= 10 us | 6.057 | 8.089 (slow_cold) | met, schematic |
| model_agreement | <= 3 % | not run | not run | pending |
| overload_recovery_stretch | <= 1 % FS | 20.98 | 33.75 (slow_cold) | stretch, not met, schematic |
| output_high_margin_mismatch | >= 0.1 V | - | 0.1698 (slow_cold sample 3) | met, schematic |
| output_low_margin_mismatch | >= 0.1 V | - | 0.7612 (slow_cold sample 5) | met, schematic |
| nonlinearity_mismatch | <= 1 % FS | - | 0.04727 (slow_cold sample 16) | met, schematic |
| conversion_gain_mismatch | >= 2.55 and <= 3.45 mV/fC | - | 2.646 (slow_cold sample 8) | met, schematic |
| stack_saturation_mismatch | >= 0 mV | - | 26.19 (slow_hot sample 10) | met, schematic |
| regulation_saturation | >= 0 mV | 168.4 | 121.1 (fast_hot) | met, schematic |
| replica_tracking | <= 10 mV | 0.5118 | 3.279 (slow_hot) | met, schematic |
| pulse_tail | <= 1 % | 0.2218 | 0.3775 (slow_cold) | met, schematic |
<!-- results end -->

## Using it

Two commands set the project up and check it on a fresh machine with the tools below:

```
make          # simulates the channel at typical: pulse, power and noise benches
make check    # the tests, the drawn core, the whole sign-off run of both configurations, signoff/pending
```

`make layout` draws the preamplifier core into `build/gds/preamp.gds` (gdstk, with KLayout for the kit's
resistors and MIMs), and `make layout-plot` renews `doc/layout.png` from it. `make gmid` remakes the gm/ID
tables in `gmid/tables/` from ngspice sweeps, `make bench BENCH=loop CORNER=slow_cold` runs one bench at one
corner, and `make crossings` runs every bench once at the four crossings of `crossings/galpeak.toml` (never in
CI; the figures are in `doc/crossings.rst`).

The project needs these tools, which CI expects on the machine:
- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout, which draws the kit's resistor and MIM PCells and runs the kit's DRC deck, and Magic and Netgen, which
  signoff uses for LVS and extraction.
- Python 3.11 or later with NumPy, pytest and gdstk (CI installs them in a virtual environment).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: leaves bias, preamp (the drawn core), preamp_bias, ota, follower; parents shaper and channel |
| layout/ | the gdstk script of the preamplifier core, its PCell step and the plot of the drawing |
| benches/ | the sensor model, one ngspice deck a bench, and `measure.py`, which turns their tables into figures |
| gmid/ | the gm/ID sweep, its tables and the look-up used to size the devices |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the copies of the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which adds four corners to the sign-off configuration |
| doc/ | design review, design notes, crossing runs and the results generator |
| tests/ | pytest of the measurements, with known-answer decks in tests/cases/ and the planted layout fault in tests/faults/ |

Each deck prints its figures through `benches/measure.py`, which fails when a table is missing or garbled or
when a pulse or loop does not look as it must. `benches/headroom.sp` is generated from the cell files by
`benches/make_headroom.py`.
