galpeak function bench: supply ramp from 0 V, dropouts of 1, 3 and 20 us, sags to 0.6 and 0.8 V, a slow ramp-down, then 1, 10 and 50 fC

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

* SIGNALS AND TIME-STEP GUIDE
* The signals of each case start 14 us after its supply ramp. Idle guide sources, whose corners lie 1 ns apart from
* 22 ns before the 10 and 50 fC signals to 50 ns after them, keep the steps short over the measured pulses only.
* A 1 ns limit over the whole start-up made this the longest bench, and steps of up to 100 ns elsewhere
* moved the start-up figures by less than 0.03 us against 20 ns.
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
* A cold start, then dropouts to 0 V for 1, 3 and 20 us and sags to 0.6 and 0.8 V held 2 us, all with 1 us ramps,
* and a ramp down to 0 V over 20 us held 1 us. Each disturbance starts 16 us after the previous return, once that
* case's signals have passed. The supply ramps up at 0, 18, 38, 75, 94, 113 and 150 us.
vdd vdd 0 pwl(0 0 1u {vdd} 16u {vdd} 17u 0 18u 0 19u {vdd} 34u {vdd} 35u 0 38u 0 39u {vdd}
+ 54u {vdd} 55u 0 75u 0 76u {vdd} 91u {vdd} 92u 0.6 94u 0.6 95u {vdd} 110u {vdd} 111u 0.8 113u 0.8 114u {vdd}
+ 129u {vdd} 149u 0 150u 0 151u {vdd})

Xsensor pad 0 sensor
Xcold pad 0 signals start=14u
Xdropout1 pad 0 signals start=32u
Xdropout3 pad 0 signals start=52u
Xdropout20 pad 0 signals start=89u
Xsag06 pad 0 signals start=108u
Xsag08 pad 0 signals start=127u
Xrampdown pad 0 signals start=164u
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 0.1n 165.4u 0 100n uic
let supply_current = -i(vdd)
wrdata function.txt v(out) supply_current
.endc
.end
