Design notes
============

Each design failure met while building the channel, with its cause and fix. Figures are from schematic runs of
the block benches or of the channel benches named in each note.

Preamplifier
------------

- **M2 short of headroom at fast_hot (13 mV).** x rises at the hot corners while the input's Vgs falls, and the
  first DC lift was too small. We re-centred x with the regulation NMOS's width, raised the lift and widened M2.
- **Open-loop gain 57 to 60 dB at the hot corners.** The regulation amplifier gave only about 22 dB and M1's
  gm/gds was about 13 at a Vds of 0.2 V. An NMOS cascode on the regulation NMOS and M1 at L 0.5 um brought the
  loaded gain to 61 to 65 dB.
- **x spread from 0.13 to 0.27 V with the regulation NMOS at L 2 um.** Table points compared at equal gm/ID
  hide the shift of density that a constant bias current gives over corners. The regulation NMOS went back to
  L 0.26 um, and the pair of regulation NMOS and level shift was chosen at equal current density.
- **Cascode gate of the regulation amplifier biased from a long-L diode.** Its voltage moved the wrong way with
  temperature, leaving the regulation NMOS 22 mV at slow_cold and its cascode -36 mV at fast_hot. It is now a
  diode matched to the cascode, stacked on an I·R drop.
- **Replica 9 mV off at fast_hot.** Its current came from one mirror family only. It now takes part from the
  input-branch family and part from the load family, and tracks within about 5 mV.
- **Bias-mirror noise.** The mirrors into the signal path have ratios up to 83, so the reference diode's noise
  alone gave about 9600 e-. RC low-pass filters on the mirror gates removed it.
- **Regulation loop on the edge of triode at slow_hot.** Its PMOS load at gm/ID 6 kept only 15 mV and the local
  loop gain fell to 18 dB. A wider M2 at L 0.18 um lowered the cascode gate node, which restored 78 mV.
- **Decay of 46 ns with Rf = 99 kOhm.** Rf was raised to 113 kOhm for a decay of about 55 ns at tt.
- **Gain-bandwidth over 2.5 GHz at slow_cold.** The output capacitor was raised to 1.84 pF.

Shaper and OTA
--------------

- **Sink-bias replica failed at fast_hot (-57 mV).** A weak-inversion Vgs (about 0.2 V) is below the fold
  voltage plus a Vdsat there. The sink bias is now a plain diode.
- **Left PMOS cascode of the OTA in triode at fast_hot.** A wide-swing mirror needs the load's Vsg to exceed its
  Vsd plus the cascode's Vdsat. The loads run at gm/ID 8, the cascodes at 20, and the cascode gate comes from a
  strong-inversion diode.
- **OTA phase margin 46 to 49 degrees** after the gain-bandwidth rose. The fold pole was too low. The pair moved
  to L 0.18 um and the output got a 100 fF capacitor.
- **Chain peaking at 25 ns (tt) and 30 ns (slow_cold)** with a 10.4 ns shaper (pulse bench). The preamplifier's
  closed-loop rise with 47 pF is about 7 ns (10 to 90 % in 11 ns), longer than planned. The shaper time constant
  is now 7.4 ns, and the chain peaks at 17.5 to 24.8 ns over the corners.
- **Preamplifier loaded by the shaper input.** With Cc = 2 pF and Rs = 6.5 kOhm the preamplifier's loop gain in
  the signal band was only about 3, and the preamplifier delivered 27 % less than Q/Cf. The input network's
  impedance was doubled (Cc = 1 pF).
- **OTA tail 4.5 mV from triode at slow_hot** once the real preamplifier and bias set the replica and baseline
  levels (headroom bench). The summing node pull-down went from 300 kOhm to 120 kOhm, which restored 59 mV.
- **Baseline error of -20 to -36 mV** after the network impedance was first halved. The OTA must deliver the
  DC current of Rfb, and its error is multiplied by a DC noise gain of about 3. The pull-down was kept above
  100 kOhm.

Bias and follower
-----------------

- **Drop D of the baseline rose from 148 to 179 mV over temperature.** The stack current rises with temperature
  and kept the Vgs/R current nearly flat. A wider stack and a narrower CTAT device, with the replica current at
  10 uA, hold D within 4 mV over -30 to 85 C at tt.
- **Start-up node 50 mV from turning the injection on at slow_cold.** A 20 um pull-up and a full-size pull-down
  now hold it near 2.5 mV.
- **Follower current 6 % short.** The source runs at Vsd = D while its diode sits near 0.45 V. The mirror ratio
  is 21 instead of 20.
- **Reference current mismatch sigma of 6 %.** K = 8 and the NMOS mirrors at L 2 um bring it to 2 to 3.5 %.
