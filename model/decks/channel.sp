galpeak model: closed-loop channel transfers and output noise at two detector capacitances

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice
.include @ROOT@/cells/shaper.spice

.param cdet=47p

vdd vdd 0 {vdd}
Xsensor pad 0 sensor cdet={cdet}
Iref pad 0 dc 0 ac 1
Xbias ipreamp iota ifollower baseline vdd 0 bias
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
* 47 PF DETECTOR
alterparam cdet = 47p
reset
ac dec 20 1k 10g
let preout_re = real(v(preout))
let preout_im = imag(v(preout))
let shaped_re = real(v(shaped))
let shaped_im = imag(v(shaped))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata ac_cdet47.txt preout_re preout_im shaped_re shaped_im out_re out_im
noise v(out) Iref dec 20 1k 10g
setplot noise1
let psd = onoise_spectrum^2
wrdata noise_cdet47.txt psd

* NO DETECTOR
alterparam cdet = 0
reset
ac dec 20 1k 10g
let preout_re = real(v(preout))
let preout_im = imag(v(preout))
let shaped_re = real(v(shaped))
let shaped_im = imag(v(shaped))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata ac_cdet0.txt preout_re preout_im shaped_re shaped_im out_re out_im
noise v(out) Iref dec 20 1k 10g
setplot noise3
let psd = onoise_spectrum^2
wrdata noise_cdet0.txt psd
.endc
.end
