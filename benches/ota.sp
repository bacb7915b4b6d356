galpeak shaper OTA open loop: the OTA in the channel with its loop opened at minus for ac

.include benches/sensor.spice
.include cells/bias.spice
.include cells/preamp_bias.spice
.include cells/preamp.spice
.include cells/shaper_network.spice
.include cells/follower.spice

vdd vdd 0 {vdd}
Xsensor in 0 sensor
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre in in preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp

* SHAPER WITH ITS LOOP OPENED
* Lopen closes the loop at DC only, so the operating point is the channel's, and the ac drive reaches minus alone
* while the summing node keeps its load on the output.
Xnetwork preout sum shaped plus replica baseline 0 shaper_network
Xota plus minus shaped iota vdd 0 ota
Lopen sum minus 1g
Cdrive drive minus 1
Vdrive drive 0 dc 0 ac 1

* FOLLOWER AND OUTPUT LOAD
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

.options noopiter klu

.control
set num_threads=1
save v(shaped) v(plus) v(minus)
ac dec 50 1meg 10g
let gain = v(shaped)/(v(plus) - v(minus))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
* The gain-bandwidth is read at 30 MHz, well above the dominant pole (4 to 6 MHz) and well below the unity-gain
* crossing, where |A|*f is within 2 % of it.
meas ac gain_30_db find gain_db at=30e6
meas ac unity_gain_hz when gain_db=0 fall=1
if unity_gain_hz > 0
  meas ac unity_phase_deg find phase_deg at=unity_gain_hz
  let gain_bandwidth_mhz = 30*10^(gain_30_db/20)
  let unity_gain_mhz = unity_gain_hz/1e6
  let phase_margin_deg = 180 + unity_phase_deg
  print gain_bandwidth_mhz unity_gain_mhz phase_margin_deg
else
  echo "unity-gain crossing not found"
  quit 1
end
.endc
.end
