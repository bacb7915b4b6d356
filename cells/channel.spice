* galpeak channel: bias, preamplifier, shaper and follower

.subckt channel in out vdd vss vssin vddo vsso
Xbias ipreamp iota ifollower baseline vdd vddo vss bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd vss preamp_bias
Xpre in in preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd vss vssin preamp
Xshaper preout shaped shaped replica baseline iota vdd vss shaper
Xfollower shaped out ifollower vddo vsso follower
.ends channel
