galpeak power bench: idle channel after a supply ramp from 0 V

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 pwl(0 0 1u {vdd})
Xsensor pad 0 sensor
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 5n 20u 0 20n uic
let supply_current = -i(vdd)
wrdata power.txt supply_current
.endc
.end
