galpeak loop bench: return ratios of the six loops, each broken at the port pair that the channel joins

.include benches/sensor.spice
.include cells/shaper.spice

vdd vdd 0 {vdd}

* PREAMPLIFIER LOOP, NO DETECTOR
Xsensor_cdet0 in_cdet0 0 sensor cdet=0
Xbias_cdet0 ipre_cdet0 iota_cdet0 ifol_cdet0 base_cdet0 vdd vdd 0 bias
Xprebias_cdet0 ipre_cdet0 sg_cdet0 sb_cdet0 lb_cdet0 lf_cdet0 vcp_cdet0 vmc_cdet0 vdd 0 preamp_bias
Xpre_cdet0 in_cdet0 fb_cdet0 pre_cdet0 reg_cdet0 reg_cdet0 rep_cdet0 rg_cdet0 rg_cdet0 ipre_cdet0 sg_cdet0 sb_cdet0 lb_cdet0 lf_cdet0 vcp_cdet0 vmc_cdet0 vdd 0 0 preamp
Vprobe_cdet0 fb_cdet0 in_cdet0 dc 0 ac 1
Iprobe_cdet0 0 in_cdet0 dc 0 ac 0
Xshaper_cdet0 pre_cdet0 sh_cdet0 sh_cdet0 rep_cdet0 base_cdet0 iota_cdet0 vdd 0 shaper
Xfollower_cdet0 sh_cdet0 out_cdet0 ifol_cdet0 vdd 0 follower
Cload_cdet0 out_cdet0 0 2p

* PREAMPLIFIER LOOP, 47 PF DETECTOR
Xsensor_cdet47 in_cdet47 0 sensor cdet=47p
Xbias_cdet47 ipre_cdet47 iota_cdet47 ifol_cdet47 base_cdet47 vdd vdd 0 bias
Xprebias_cdet47 ipre_cdet47 sg_cdet47 sb_cdet47 lb_cdet47 lf_cdet47 vcp_cdet47 vmc_cdet47 vdd 0 preamp_bias
Xpre_cdet47 in_cdet47 fb_cdet47 pre_cdet47 reg_cdet47 reg_cdet47 rep_cdet47 rg_cdet47 rg_cdet47 ipre_cdet47 sg_cdet47 sb_cdet47 lb_cdet47 lf_cdet47 vcp_cdet47 vmc_cdet47 vdd 0 0 preamp
Vprobe_cdet47 fb_cdet47 in_cdet47 dc 0 ac 1
Iprobe_cdet47 0 in_cdet47 dc 0 ac 0
Xshaper_cdet47 pre_cdet47 sh_cdet47 sh_cdet47 rep_cdet47 base_cdet47 iota_cdet47 vdd 0 shaper
Xfollower_cdet47 sh_cdet47 out_cdet47 ifol_cdet47 vdd 0 follower
Cload_cdet47 out_cdet47 0 2p

* REGULATED CASCODE LOOP, NO DETECTOR
Xsensor_cascode_cdet0 in_cascode_cdet0 0 sensor cdet=0
Xbias_cascode_cdet0 ipre_cascode_cdet0 iota_cascode_cdet0 ifol_cascode_cdet0 base_cascode_cdet0 vdd vdd 0 bias
Xprebias_cascode_cdet0 ipre_cascode_cdet0 sg_cascode_cdet0 sb_cascode_cdet0 lb_cascode_cdet0 lf_cascode_cdet0 vcp_cascode_cdet0 vmc_cascode_cdet0 vdd 0 preamp_bias
Xpre_cascode_cdet0 in_cascode_cdet0 in_cascode_cdet0 pre_cascode_cdet0 reg_cascode_cdet0 cas_cascode_cdet0 rep_cascode_cdet0 rg_cascode_cdet0 rg_cascode_cdet0 ipre_cascode_cdet0 sg_cascode_cdet0 sb_cascode_cdet0 lb_cascode_cdet0 lf_cascode_cdet0 vcp_cascode_cdet0 vmc_cascode_cdet0 vdd 0 0 preamp
Vprobe_cascode_cdet0 reg_cascode_cdet0 cas_cascode_cdet0 dc 0 ac 1
Iprobe_cascode_cdet0 0 cas_cascode_cdet0 dc 0 ac 0
Xshaper_cascode_cdet0 pre_cascode_cdet0 sh_cascode_cdet0 sh_cascode_cdet0 rep_cascode_cdet0 base_cascode_cdet0 iota_cascode_cdet0 vdd 0 shaper
Xfollower_cascode_cdet0 sh_cascode_cdet0 out_cascode_cdet0 ifol_cascode_cdet0 vdd 0 follower
Cload_cascode_cdet0 out_cascode_cdet0 0 2p

* REGULATED CASCODE LOOP, 47 PF DETECTOR
Xsensor_cascode_cdet47 in_cascode_cdet47 0 sensor cdet=47p
Xbias_cascode_cdet47 ipre_cascode_cdet47 iota_cascode_cdet47 ifol_cascode_cdet47 base_cascode_cdet47 vdd vdd 0 bias
Xprebias_cascode_cdet47 ipre_cascode_cdet47 sg_cascode_cdet47 sb_cascode_cdet47 lb_cascode_cdet47 lf_cascode_cdet47 vcp_cascode_cdet47 vmc_cascode_cdet47 vdd 0 preamp_bias
Xpre_cascode_cdet47 in_cascode_cdet47 in_cascode_cdet47 pre_cascode_cdet47 reg_cascode_cdet47 cas_cascode_cdet47 rep_cascode_cdet47 rg_cascode_cdet47 rg_cascode_cdet47 ipre_cascode_cdet47 sg_cascode_cdet47 sb_cascode_cdet47 lb_cascode_cdet47 lf_cascode_cdet47 vcp_cascode_cdet47 vmc_cascode_cdet47 vdd 0 0 preamp
Vprobe_cascode_cdet47 reg_cascode_cdet47 cas_cascode_cdet47 dc 0 ac 1
Iprobe_cascode_cdet47 0 cas_cascode_cdet47 dc 0 ac 0
Xshaper_cascode_cdet47 pre_cascode_cdet47 sh_cascode_cdet47 sh_cascode_cdet47 rep_cascode_cdet47 base_cascode_cdet47 iota_cascode_cdet47 vdd 0 shaper
Xfollower_cascode_cdet47 sh_cascode_cdet47 out_cascode_cdet47 ifol_cascode_cdet47 vdd 0 follower
Cload_cascode_cdet47 out_cascode_cdet47 0 2p

* SHAPER LOOP
Xsensor_shaper in_shaper 0 sensor cdet=47p
Xbias_shaper ipre_shaper iota_shaper ifol_shaper base_shaper vdd vdd 0 bias
Xprebias_shaper ipre_shaper sg_shaper sb_shaper lb_shaper lf_shaper vcp_shaper vmc_shaper vdd 0 preamp_bias
Xpre_shaper in_shaper in_shaper pre_shaper reg_shaper reg_shaper rep_shaper rg_shaper rg_shaper ipre_shaper sg_shaper sb_shaper lb_shaper lf_shaper vcp_shaper vmc_shaper vdd 0 0 preamp
Xshaper_shaper pre_shaper sh_shaper fb_shaper rep_shaper base_shaper iota_shaper vdd 0 shaper
Vprobe_shaper sh_shaper fb_shaper dc 0 ac 1
Iprobe_shaper 0 fb_shaper dc 0 ac 0
Xfollower_shaper sh_shaper out_shaper ifol_shaper vdd 0 follower
Cload_shaper out_shaper 0 2p

* REPLICA LOOP, 47 PF DETECTOR
Xsensor_replica in_replica 0 sensor cdet=47p
Xbias_replica ipre_replica iota_replica ifol_replica base_replica vdd vdd 0 bias
Xprebias_replica ipre_replica sg_replica sb_replica lb_replica lf_replica vcp_replica vmc_replica vdd 0 preamp_bias
Xpre_replica in_replica in_replica pre_replica reg_replica reg_replica rep_replica rg_replica rf_replica ipre_replica sg_replica sb_replica lb_replica lf_replica vcp_replica vmc_replica vdd 0 0 preamp
Vprobe_replica rf_replica rg_replica dc 0 ac 1
Iprobe_replica 0 rg_replica dc 0 ac 0
Xshaper_replica pre_replica sh_replica sh_replica rep_replica base_replica iota_replica vdd 0 shaper
Xfollower_replica sh_replica out_replica ifol_replica vdd 0 follower
Cload_replica out_replica 0 2p

* KLU solves the operating points, which take most of the run with the core's wiring resistance, about three
* times faster than the default solver and gives the same return ratios. It must stay out of .noise decks.
* The operating point goes straight to source stepping (gminsteps=0), which converged in about 100 iterations
* where dynamic gmin stepping took some 2,000 on the extracted cells, and gave the same small-signal figures.
.options noopiter gminsteps=0 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 20g
let cdet0_v1 = v(in_cdet0)
let cdet47_v1 = v(in_cdet47)
let cascode_cdet0_v1 = v(cas_cascode_cdet0)
let cascode_cdet47_v1 = v(cas_cascode_cdet47)
let shaper_v1 = v(fb_shaper)
let replica_v1 = v(rg_replica)
alter @Vprobe_cdet0[acmag] = 0
alter @Vprobe_cdet47[acmag] = 0
alter @Vprobe_cascode_cdet0[acmag] = 0
alter @Vprobe_cascode_cdet47[acmag] = 0
alter @Vprobe_shaper[acmag] = 0
alter @Vprobe_replica[acmag] = 0
alter @Iprobe_cdet0[acmag] = 1
alter @Iprobe_cdet47[acmag] = 1
alter @Iprobe_cascode_cdet0[acmag] = 1
alter @Iprobe_cascode_cdet47[acmag] = 1
alter @Iprobe_shaper[acmag] = 1
alter @Iprobe_replica[acmag] = 1
ac dec 20 10k 20g
let cdet0_i2 = -i(Vprobe_cdet0)
let cdet47_i2 = -i(Vprobe_cdet47)
let cascode_cdet0_i2 = -i(Vprobe_cascode_cdet0)
let cascode_cdet47_i2 = -i(Vprobe_cascode_cdet47)
let shaper_i2 = -i(Vprobe_shaper)
let replica_i2 = -i(Vprobe_replica)
let cdet0_v1_re = real(ac1.cdet0_v1)
let cdet0_v1_im = imag(ac1.cdet0_v1)
let cdet47_v1_re = real(ac1.cdet47_v1)
let cdet47_v1_im = imag(ac1.cdet47_v1)
let cascode_cdet0_v1_re = real(ac1.cascode_cdet0_v1)
let cascode_cdet0_v1_im = imag(ac1.cascode_cdet0_v1)
let cascode_cdet47_v1_re = real(ac1.cascode_cdet47_v1)
let cascode_cdet47_v1_im = imag(ac1.cascode_cdet47_v1)
let shaper_v1_re = real(ac1.shaper_v1)
let shaper_v1_im = imag(ac1.shaper_v1)
let replica_v1_re = real(ac1.replica_v1)
let replica_v1_im = imag(ac1.replica_v1)
let cdet0_i2_re = real(cdet0_i2)
let cdet0_i2_im = imag(cdet0_i2)
let cdet47_i2_re = real(cdet47_i2)
let cdet47_i2_im = imag(cdet47_i2)
let cascode_cdet0_i2_re = real(cascode_cdet0_i2)
let cascode_cdet0_i2_im = imag(cascode_cdet0_i2)
let cascode_cdet47_i2_re = real(cascode_cdet47_i2)
let cascode_cdet47_i2_im = imag(cascode_cdet47_i2)
let shaper_i2_re = real(shaper_i2)
let shaper_i2_im = imag(shaper_i2)
let replica_i2_re = real(replica_i2)
let replica_i2_im = imag(replica_i2)
wrdata loop.txt cdet0_v1_re cdet0_v1_im cdet0_i2_re cdet0_i2_im cdet47_v1_re cdet47_v1_im cdet47_i2_re cdet47_i2_im cascode_cdet0_v1_re cascode_cdet0_v1_im cascode_cdet0_i2_re cascode_cdet0_i2_im cascode_cdet47_v1_re cascode_cdet47_v1_im cascode_cdet47_i2_re cascode_cdet47_i2_im shaper_v1_re shaper_v1_im shaper_i2_re shaper_i2_im replica_v1_re replica_v1_im replica_i2_re replica_i2_im
.endc
.end
