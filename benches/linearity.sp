galpeak linearity bench: 5 to 50 fC, 400 ns apart

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor
Xsignal5 pad 0 charge q=5f start=200n
Xsignal10 pad 0 charge q=10f start=600n
Xsignal20 pad 0 charge q=20f start=1000n
Xsignal30 pad 0 charge q=30f start=1400n
Xsignal40 pad 0 charge q=40f start=1800n
Xsignal50 pad 0 charge q=50f start=2200n
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

.options method=gear reltol=1e-4 noopiter klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n 2600n 0 0.5n
wrdata linearity.txt v(out)
.endc
.end
