galpeak bias bench: preamplifier bias current after a supply ramp from 0 V

vdd vdd 0 pwl(0 0 1u {vdd})
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias

* LOADS
* Each sink feeds a PMOS diode like its next stage's: XMPB of the preamplifier bias behind a 0 V probe, the OTA's
* bias diode and the follower's. The baseline feeds the copy network's 560 kOhm leg at plus.
Vprobe vdd preamp_source 0
XMPB ipreamp ipreamp preamp_source vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
XMOTA iota iota vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3
XMFOL ifollower ifollower vdd vdd sg13_lv_pmos w=39u l=0.5u ng=6
Rleg baseline plus 560k
Rpull plus 0 1.2meg
Cplus plus 0 1.6p

.options method=gear reltol=1e-4 noopiter

.control
set num_threads=1
tran 5n 10u 0 20n uic
meas tran ipreamp avg i(vprobe) from=8u to=10u
let settled = 0.99 * ipreamp
meas tran startup when i(vprobe)=$&settled cross=last
let ipreamp_ua = ipreamp * 1e6
let startup_us = startup * 1e6
echo "ipreamp_ua = $&ipreamp_ua"
echo "startup_us = $&startup_us"
.endc
.end
