galpeak follower bench: gain into 2 pF at the shaper's band centre, driven at the shaper's output level through its output impedance

.include cells/bias.spice

vdd vdd 0 {vdd}
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
XMPB ipreamp ipreamp vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
XMPT iota iota vdd vdd sg13_lv_pmos w=10.5u l=0.5u ng=3

* SOURCE
* The shaper holds its output at the baseline, and its output impedance in the channel is about 3 kOhm from 10 to
* 30 MHz (1.6 kOhm below 1 MHz) at tt and slow_hot.
Elevel level 0 baseline 0 1
Vsignal drive level dc 0 ac 1
Rshaper drive in 3k

Xfollower in out ifollower vdd 0 follower
Cload out 0 2p

.options noopiter

.control
set num_threads=1
ac dec 20 100k 1g
let gain = abs(v(out))
meas ac gain_1mhz find gain at=1meg
meas ac gain_21mhz find gain at=21meg
.endc
.end
