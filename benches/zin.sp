galpeak input impedance bench: current into the preamplifier pin through a 0 V probe, detector connected

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor
Idrive 0 pad dc 0 ac 1
Vprobe pad pin dc 0
Xchannel pin out vdd 0 0 vdd 0 channel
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
