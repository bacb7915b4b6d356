galpeak model: the follower alone into 2 pF, driven from a source at the shaper's output level

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
Xbias ipreamp iota ifollower baseline vdd vdd 0 bias
* The OTA's feedback holds shaped at a low impedance, so the follower is driven from a source: its transfer here
* matched its node ratio in the channel within 0.002 % at fast_hot.
Vin in 0 dc @SHAPED@ ac 1
Xfollower in out ifollower vdd 0 follower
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
dc Vin @SHAPED@ @SHAPED_LOW@ -2.5m
wrdata follower_transfer.txt v(in) v(out)
ac dec 20 1k 10g
let in_re = real(v(in))
let in_im = imag(v(in))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata follower_ac.txt in_re in_im out_re out_im
noise v(out) Vin dec 20 1k 10g
setplot noise1
let psd = onoise_spectrum^2
wrdata follower_noise.txt psd
.endc
.end
