galpeak overload bench: 50 fC for the full scale, then 1 pC

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor
Xsignal50 pad 0 charge q=50f start=200n
Xsignal1000 pad 0 charge q=1p start=800n
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

.options method=gear reltol=1e-4 noopiter klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n 1400n 0 0.5n
wrdata overload.txt v(out)
.endc
.end
