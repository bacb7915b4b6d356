galpeak preamplifier bias gate lines: supply ramp from 0 V, each filtered line against its reference

.include benches/sensor.spice
.include cells/bias.spice
.include cells/preamp_bias.spice
.include cells/preamp.spice

* The core's schematic carries the gate lines, with the detector on its input and its loops closed as in the
* channel. The shaper is left out, because the core's output does not reach the bias lines, and the bias cell's
* other two sinks draw from vdd.
vdd vdd 0 pwl(0 0 1u {vdd})
Xsensor pad 0 sensor
Xbias ipreamp vdd vdd baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre pad pad preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias
+ liftbias vcp vmc vdd 0 0 preamp

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(splitgate) v(splitbias) v(loadbias) v(liftbias) v(ipreamp) v(xprebias.splitref) v(xprebias.vbp)
+ v(xprebias.splitsink) v(xprebias.kick)
tran 5n 20u 0 20n uic
let split = abs(v(splitgate) - v(xprebias.splitref))
let amplifier = abs(v(splitbias) - v(ipreamp))
let load = abs(v(loadbias) - v(xprebias.vbp))
let lift = abs(v(liftbias) - v(xprebias.splitsink))
let pair = (split + amplifier + abs(split - amplifier)) / 2
let other = (load + lift + abs(load - lift)) / 2
let error = (pair + other + abs(pair - other)) / 2

* The window is 2 mV, because the gate leakage of the core's split source and load (2.8 and 1.4 nA at fast_hot)
* holds splitgate and loadbias about 1.1 mV above their references through the strips. The last fall of the
* largest error through the window is the settling time. A line still off at the end of the run has not
* settled, so no figure is printed then.
meas tran settled when error=2m fall=last
meas tran late_error max error from=16u to=20u
meas tran split_end find split at=20u
meas tran amplifier_end find amplifier at=20u
meas tran load_end find load at=20u
meas tran lift_end find lift at=20u
let half = v(vdd) / 2
meas tran release when v(xprebias.kick)=half fall=1
if late_error < 2m
  let gate_settle_us = settled * 1e6
  print gate_settle_us
end
let release_us = release * 1e6
print release_us
.endc
.end
