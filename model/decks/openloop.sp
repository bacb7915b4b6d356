galpeak model: open-loop preamplifier, input driven and feedback held at AC ground

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor.spice
.include @ROOT@/cells/shaper.spice

vdd vdd 0 {vdd}
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre in feedback preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp
Xsensor in 0 sensor cdet=0

* LOOP OPEN AT AC ONLY
* The inductor closes the loop at DC, so the operating point is the channel's. Above a few hertz the drive reaches in
* through Cdrive, and feedback sits on Chold, where Vhold senses the current that Rf and Cf deliver.
Lloop in feedback 1e9
Vdrive drive 0 dc 0 ac 1
Cdrive drive in 1
Vhold feedback hold dc 0
Chold hold 0 1

* SHAPER AS LOAD
Xshaper preout shaped shaped replica baseline iota vdd 0 shaper
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

* With every leaf extracted, gmin stepping failed on the preamplifier deck at ff, 1.32 V, -30 C, and the
* operating points met singular pivots at middle nodes of series resistor segments at some corners, which
* the bench counts as failures. The operating point goes straight to source stepping (gminsteps=0), and a
* 1 TOhm shunt on every node (rshunt) removes the pivots; it moved the follower's DC sweep by 60 nV.
.options noopiter gminsteps=0 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let vin_re = real(v(in))
let vin_im = imag(v(in))
let vout_re = real(v(preout))
let vout_im = imag(v(preout))
let iin_re = -real(i(Vdrive))
let iin_im = -imag(i(Vdrive))
let ifb_re = real(i(Vhold))
let ifb_im = imag(i(Vhold))
wrdata openloop.txt vin_re vin_im vout_re vout_im iin_re iin_im ifb_re ifb_im
.endc
.end
