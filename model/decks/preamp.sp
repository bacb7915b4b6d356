galpeak model: closed-loop preamplifier with the shaper as load, its input-referred noise and output impedance

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice
.include @ROOT@/cells/shaper.spice

.param cdet=47p

vdd vdd 0 {vdd}
Xsensor pad 0 sensor cdet={cdet}
Iref pad 0 dc 0 ac 1
Iout 0 preout dc 0 ac 0
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre pad pad preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp

* SHAPER AS LOAD
* Its output is left unloaded, because the follower does not reach preout.
Xshaper preout shaped shaped replica baseline iota vdd 0 shaper

* With every leaf extracted, gmin stepping failed on the preamplifier deck at ff, 1.32 V, -30 C, and the
* operating points met singular pivots at middle nodes of series resistor segments at some corners, which
* the bench counts as failures. The operating point goes straight to source stepping (gminsteps=0), and a
* 1 TOhm shunt on every node (rshunt) removes the pivots; it moved the follower's DC sweep by 60 nV.
.options noopiter gminsteps=0 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* OPERATING POINT
op
let preout_dc = v(preout)
let replica_dc = v(replica)
echo "preout replica" > operating.txt
echo "$&preout_dc $&replica_dc" >> operating.txt

* 47 PF DETECTOR
noise v(preout) Iref dec 20 1k 10g
setplot noise1
let psd_out = onoise_spectrum^2
let psd_in = inoise_spectrum^2
wrdata preamp_noise_cdet47.txt psd_out psd_in

* NO DETECTOR
alterparam cdet = 0
reset
noise v(preout) Iref dec 20 1k 10g
setplot noise3
let psd_out = onoise_spectrum^2
let psd_in = inoise_spectrum^2
wrdata preamp_noise_cdet0.txt psd_out psd_in

* OUTPUT IMPEDANCE WITH 47 PF
alterparam cdet = 47p
reset
alter @Iref[acmag] = 0
alter @Iout[acmag] = 1
ac dec 20 1k 10g
let zout_re = real(v(preout))
let zout_im = imag(v(preout))
wrdata preamp_zout.txt zout_re zout_im
.endc
.end
