galpeak function bench: supply ramp from 0 V in 1 us, then 1, 10 and 50 fC

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 pwl(0 0 1u {vdd})
Xsensor pad 0 sensor
Xsignal1 pad 0 charge q=1f start=14u
Xsignal10 pad 0 charge q=10f start=14.4u
Xsignal50 pad 0 charge q=50f start=14.8u
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

* TIME-STEP GUIDE
* An idle source whose corners, 1 ns apart from 13.95 us on, keep the steps short over the three pulses only.
* A 1 ns limit over the whole start-up made this the longest bench.
Vguide guide 0 pulse(0 1 13.95u 1n 1n 1n 4n 315)
Rguide guide 0 1meg

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 0.1n 15.2u 0 20n uic
let supply_current = -i(vdd)
wrdata function.txt v(out) supply_current
.endc
.end
