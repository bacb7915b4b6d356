# galpeak

galpeak is a charge-readout channel for one silicon pad of a calorimeter (47 pF, up to 1 nA leakage) on IHP
SG13G2 at 1.2 V, built from sg13_lv devices alone. A regulated-cascode charge preamplifier with an NMOS input
(Cf = 0.5 pF in parallel with Rf of about 113 kOhm) feeds a pole-zero cancelled CR-RC shaper on a folded-cascode
OTA, and a PMOS source follower drives the 2 pF output. A constant-gm reference with start-up biases every
block. A charge of electrons gives a falling pulse of 3 mV/fC at the output that peaks about 20 ns after the
signal starts.

```
 pad (bench sensor)      preamp                              shaper                             follower
 47 pF | 1 nA | i(t) in ─► M1 + regulated cascode ─preout──► Cc‖Rpz + Rs ─► folded-cascode OTA ─shaped─► PMOS SF ─► out ── 2 pF
                     ▲    Cf 0.5 pF ‖ Rf 113 kOhm             Rfb ‖ Cfb, DC copy network at plus
                     └── feedback
 bias: constant-gm reference with start-up ──► ipreamp, iota, ifollower, baseline
```

## Results

Every figure below comes from the schematic (cells as transistors with estimated wire loads; the preamplifier
core is not drawn yet). The row names are those of `signoff/galpeak.limits.toml`, plus two rows of the project's
own in `signoff/galpeak.toml`. A row still open is listed with its reason in `signoff/pending`.

<!-- results start -->
<!-- results end -->

## Using it

Two commands set the project up and check it on a fresh machine with the tools below:

```
make          # simulates the channel at typical: pulse, power and noise benches
make check    # the tests, then the whole sign-off run, then signoff/pending
```

`make gmid` remakes the gm/ID tables in `gmid/tables/` from ngspice sweeps, and
`make bench BENCH=loop CORNER=slow_cold` runs one bench at one corner.

The project needs these tools, which CI expects on the machine:
- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 or later with NumPy and pytest (CI installs them in a virtual environment).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: leaves bias, preamp, ota, follower; parents shaper and channel |
| benches/ | the sensor model, one ngspice deck a bench, and `measure.py`, which turns their tables into figures |
| gmid/ | the gm/ID sweep, its tables and the look-up used to size the devices |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design notes and the results generator |
| tests/ | pytest of the measurements, with known-answer decks in tests/cases/ |

Each deck prints its figures through `benches/measure.py`, which fails when a table is missing or garbled or
when a pulse or loop does not look as it must. `benches/headroom.sp` is generated from the cell files by
`benches/make_headroom.py`.
