galpeak function bench: supply ramp from 0 V in 1 us, and after dropouts of 1, 3 and 20 us, then 1, 10 and 50 fC

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

* SIGNALS AND TIME-STEP GUIDE
* The signals of each case start 14 us after its supply ramp. Idle guide sources, whose corners lie 1 ns apart from
* 22 ns before the 10 and 50 fC signals to 50 ns after them, keep the steps short over the measured pulses only.
* A 1 ns limit over the whole start-up made this the longest bench.
.subckt signals pad vss start=0
Xsignal1 pad vss charge q=1f start={start}
Xsignal10 pad vss charge q=10f start={start+0.4u}
Xsignal50 pad vss charge q=50f start={start+0.8u}
Vguide10 guide10 vss pulse(0 1 {start+0.4u-22n} 1n 1n 1n 4n 18)
Vguide50 guide50 vss pulse(0 1 {start+0.8u-22n} 1n 1n 1n 4n 18)
Rguide10 guide10 vss 1meg
Rguide50 guide50 vss 1meg
.ends signals

* SUPPLY
* A cold start, then dropouts to 0 V for 1, 3 and 20 us with 1 us ramps, each after 30 us at vdd. The supply
* ramps up from 0 V at 0, 33, 68 and 120 us.
vdd vdd 0 pwl(0 0 1u {vdd} 31u {vdd} 32u 0 33u 0 34u {vdd} 64u {vdd} 65u 0 68u 0 69u {vdd}
+ 99u {vdd} 100u 0 120u 0 121u {vdd})

Xsensor pad 0 sensor
Xcold pad 0 signals start=14u
Xdropout1 pad 0 signals start=47u
Xdropout3 pad 0 signals start=82u
Xdropout20 pad 0 signals start=134u
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 0.1n 135.2u 0 20n uic
let supply_current = -i(vdd)
wrdata function.txt v(out) supply_current
.endc
.end
