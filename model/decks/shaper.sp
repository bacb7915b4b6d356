galpeak model: the shaper alone, driven through the preamplifier's output impedance and loaded by the follower

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/shaper.spice

vdd vdd 0 {vdd}
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Vreplica replica 0 dc @REPLICA@

* PREAMPLIFIER OUTPUT
* (Rseries + Lseries) || Cshunt || Rshunt is fitted to the closed-loop preamplifier's output impedance with 47 pF.
* Its resistors are noiseless, so the noise at shaped is the shaper's own.
Vdrive drive 0 dc @PREOUT@ ac 1
Rseries drive series @RSERIES@ noisy=0
Lseries series preout @LSERIES@
Cshunt drive preout @CSHUNT@
Rshunt drive preout @RSHUNT@ noisy=0

Xshaper preout shaped shaped replica baseline iota vdd 0 shaper
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

* With every leaf extracted, gmin stepping failed on the preamplifier deck at ff, 1.32 V, -30 C, and the
* operating points met singular pivots at middle nodes of series resistor segments at some corners, which
* the bench counts as failures. The operating point goes straight to source stepping (gminsteps=0), and a
* 1 TOhm shunt on every node (rshunt) removes the pivots; it moved the follower's DC sweep by 60 nV.
.options noopiter gminsteps=0 rshunt=1e12

* The shaper's DC gain is about 0.83, so 0.28 V up at its input moves shaped about 230 mV down, past the 50 fC
* pulse.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vdrive @PREOUT@ @PREOUT_HIGH@ 2.5m
wrdata shaper_transfer.txt v(preout) v(shaped)
ac dec 20 1k 10g
let preout_re = real(v(preout))
let preout_im = imag(v(preout))
let shaped_re = real(v(shaped))
let shaped_im = imag(v(shaped))
wrdata shaper_ac.txt preout_re preout_im shaped_re shaped_im
noise v(shaped) Vdrive dec 20 1k 10g
setplot noise1
let psd = onoise_spectrum^2
wrdata shaper_noise.txt psd
.endc
.end
