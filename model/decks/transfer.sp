galpeak model: DC transfer of the stages, swept by a DC current drawn from the input

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice
.include @ROOT@/cells/shaper.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor cdet=0
Isweep pad 0 dc 0
Xbias ipreamp iota ifollower baseline vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre pad pad preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp
Xshaper preout shaped shaped replica baseline iota vdd 0 shaper
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

.options noopiter

* The shaper's DC gain is about 0.83, so 2.4 uA through Rf moves shaped about 230 mV, past the 50 fC pulse.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Isweep 0 2.4u 20n
wrdata transfer.txt v(preout) v(shaped) v(out)
.endc
.end
