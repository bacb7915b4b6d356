galpeak model: output noise of the closed-loop channel with 47 pF, compared with the model and feeding none of it

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice
.include @ROOT@/cells/shaper.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor cdet=47p
Iref pad 0 dc 0 ac 1
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre pad pad preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp
Xshaper preout shaped shaped replica baseline iota vdd 0 shaper
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

* With every leaf extracted, gmin stepping failed on the preamplifier deck at ff, 1.32 V, -30 C, and the
* operating points met singular pivots at middle nodes of series resistor segments at some corners, which
* the bench counts as failures. The operating point goes straight to source stepping (gminsteps=0), and a
* 1 TOhm shunt on every node (rshunt) removes the pivots; it moved the follower's DC sweep by 60 nV.
.options noopiter gminsteps=0 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Iref dec 20 1k 10g
setplot noise1
let psd = onoise_spectrum^2
wrdata noise_cdet47.txt psd
.endc
.end
