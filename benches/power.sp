galpeak power bench: idle channel after a supply ramp from 0 V

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

vdd vdd 0 pwl(0 0 1u {vdd})
Xsensor pad 0 sensor
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

* BLOCK CURRENTS
* A second channel, written out from its blocks as in cells/channel.spice, with a 0 V probe in each block's supply.
* The measurement fails when its total leaves the first channel's, so the copy cannot drift from the cell.
vsplit split 0 pwl(0 0 1u {vdd})
Vbias split vdd_bias 0
Vprebias split vdd_prebias 0
Vpre split vdd_pre 0
Vshaper split vdd_shaper 0
Vfollower split vdd_follower 0
Xsensor_split pad_split 0 sensor
Xbias ipreamp iota ifollower baseline vdd_bias vdd_bias 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd_prebias 0 preamp_bias
Xpre pad_split pad_split preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd_pre 0 0 preamp
Xshaper preout shaped shaped replica baseline iota vdd_shaper 0 shaper
Xfollower shaped out_split ifollower vdd_follower 0 follower
Cload_split out_split 0 2p

* KLU stalled on the probes (over 10 minutes against under 2 without it), so the deck keeps the default solver.
* Steps of up to 100 ns during start-up halved the run with every leaf extracted with its wiring resistance.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vbias) i(vprebias) i(vpre) i(vshaper) i(vfollower)
tran 5n 20u 0 100n uic
let supply_current = -i(vdd)
let bias_current = i(vbias)
let preamp_bias_current = i(vprebias)
let preamp_current = i(vpre)
let shaper_current = i(vshaper)
let follower_current = i(vfollower)
wrdata power.txt supply_current bias_current preamp_bias_current preamp_current shaper_current follower_current
.endc
.end
