Known-answer check of the headroom method: a replica driven at a device's terminal voltages gives its Vdsat

.lib MODELS/cornerMOSlv.lib mos_tt
.subckt stage in vdd vss
Rload vdd drain 20k
XMamp drain in vss vss sg13_lv_nmos w=4u l=0.26u ng=2
.ends stage
Vdd vdd 0 1.2
* the gate ramps from moderate inversion into triode
Vin in 0 pwl(0 0.35 1u 0.9)
Xstage in vdd 0 stage
Ed rd 0 xstage.drain 0 1
Eg rg 0 in 0 1
Xreplica rd rg 0 0 sg13_lv_nmos w=4u l=0.26u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xstage.drain) @n.xreplica.nsg13_lv_nmos[vdss] @n.xstage.xmamp.nsg13_lv_nmos[vdss] @n.xstage.xmamp.nsg13_lv_nmos[vds]
tran 10n 1u
let vds_stack_amp = v(xstage.drain)
let vdsat_stack_amp = @n.xreplica.nsg13_lv_nmos[vdss]
let device_margin = @n.xstage.xmamp.nsg13_lv_nmos[vds] - @n.xstage.xmamp.nsg13_lv_nmos[vdss]
wrdata replica.txt vds_stack_amp vdsat_stack_amp device_margin
.endc
.end
