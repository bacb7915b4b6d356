galpeak skew bench: vddo and vdd apart by the allowed skew, both ways, 10 to 50 fC pulses 400 ns apart

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

* SUPPLIES
* One supply of each channel sits at the corner's voltage and the other is moved by the skew towards the middle of
* the supply range, so that both stay within it.
.param skew=0.1
.param other={vdd < 1.25 ? min(vdd + skew, 1.32) : vdd - skew}
vcorner corner 0 {vdd}
vother other 0 {other}

.subckt pulses pad vss
Xsignal10 pad vss charge q=10f start=200n
Xsignal25 pad vss charge q=25f start=600n
Xsignal50 pad vss charge q=50f start=1000n
.ends pulses

* VDDO MOVED
Xsensor_vddo pad_vddo 0 sensor
Xpulses_vddo pad_vddo 0 pulses
Xchannel_vddo pad_vddo out_vddo corner 0 0 other 0 channel
Cload_vddo out_vddo 0 2p

* VDD MOVED
Xsensor_vdd pad_vdd 0 sensor
Xpulses_vdd pad_vdd 0 pulses
Xchannel_vdd pad_vdd out_vdd other 0 0 corner 0 channel
Cload_vdd out_vdd 0 2p

.options method=gear reltol=1e-4 noopiter klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_vddo) v(out_vdd) v(corner) v(other)
tran 0.1n 1400n 0 0.5n
wrdata skew.txt v(out_vddo) v(out_vdd) v(corner) v(other)
.endc
.end
