galpeak shaper network: the DC copy at plus against the summing node's own network, with the channel's OTA

.include benches/sensor.spice
.include cells/bias.spice
.include cells/preamp_bias.spice
.include cells/preamp.spice
.include cells/ota.spice
.include cells/follower.spice

vdd vdd 0 {vdd}
Xsensor in 0 sensor
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
Xprebias ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 preamp_bias
Xpre in in preout regulation regulation replica replicagate replicagate ipreamp splitgate splitbias loadbias liftbias vcp vmc vdd 0 0 preamp

* SHAPER
* Vmain and Vcopy sit between the preamplifier and the network, so each input is driven through the preamplifier's
* own output impedance.
Vmain main preout dc 0
Vcopy copy replica dc 0
Xnetwork main sum shaped plus copy baseline 0 shaper_network
Xota plus sum shaped iota vdd 0 ota
Xfollower shaped out ifollower vdd 0 follower
Cload out 0 2p

.options noopiter klu

.control
set num_threads=1
tf v(shaped) vmain
let main_gain = -transfer_function
set main = $&main_gain
tf v(shaped) vcopy
let k = $main
let copy_ratio = transfer_function/k
print k copy_ratio
.endc
.end
