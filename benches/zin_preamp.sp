galpeak preamplifier input impedance: the core with its bias, the 47 pF detector and the shaper as load

.include benches/sensor.spice
.include cells/bias.spice
.include cells/preamp_bias.spice
.include cells/ota.spice
.include cells/shaper_network.spice
.include cells/follower.spice
.include cells/shaper.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor
Idrive 0 pad dc 0 ac 1
Vprobe pad pin dc 0

Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre pin pin preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp

* SHAPER AS LOAD
Xshaper preout shaped shaped replica baseline iota vdd 0 shaper
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

* The operating point goes straight to source stepping (gminsteps=0), which converged in about 100 iterations
* where dynamic gmin stepping took some 2,000 on the extracted cells, and gave the same small-signal figures.
.options noopiter gminsteps=0 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 1g
let zin = v(pin)/i(Vprobe)
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata zin.txt zin_re zin_im
.endc
.end
