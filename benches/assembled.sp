galpeak assembled channel: 10 fC through the 47 pF sensor into the channel extracted whole, 2 pF at the output

.include benches/sensor.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor
Xsignal pad 0 charge q=10f start=50n
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

.options method=gear reltol=1e-4 noopiter klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n 450n 0 0.5n
wrdata pulse.txt v(out)
.endc
.end
