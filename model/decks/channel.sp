galpeak model: output noise of the closed-loop channel with 47 pF, compared with the model and feeding none of it

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice
.include @ROOT@/cells/shaper.spice

vdd vdd 0 {vdd}
Xsensor pad 0 sensor cdet=47p
Iref pad 0 dc 0 ac 1
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre pad pad preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp
Xshaper preout shaped shaped replica baseline iota vdd 0 shaper
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Iref dec 20 1k 10g
setplot noise1
let psd = onoise_spectrum^2
wrdata noise_cdet47.txt psd
.endc
.end
