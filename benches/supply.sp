galpeak supply bench: 1 V of ac on vdd, detector connected, and the 10 fC peak

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 dc {vdd} ac 1
Xsensor pad 0 sensor
Xsignal pad 0 charge q=10f start=50n
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

* The operating point goes straight to source stepping (gminsteps=0), which converged in about 100 iterations
* where dynamic gmin stepping took some 2,000 on the extracted cells, and gave the same small-signal figures.
.options method=gear reltol=1e-4 noopiter gminsteps=0 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100k 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata supply.txt out_re out_im
save v(out)
tran 0.1n 450n 0 0.5n
wrdata supply_pulse.txt v(out)
.endc
.end
