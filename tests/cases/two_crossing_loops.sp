Known-answer loops with three unity crossings each: a gain bump, worst at its last crossing, and a dip, worst at its first

* Each amplifier input is node b_NAME and its output node a_NAME; Rin and Rout load the break as a real stage would.
* The stages between are ideal: RC poles and passive networks, each driven and read by a unity buffer.

* BUMP: 1000 with poles at 100 kHz, 1 GHz and 3 GHz, and a 200 MHz parallel tank that lifts the gain back over 1
Rin_bump b_bump 0 1meg
Eamp_bump n1_bump 0 b_bump 0 -1000
Rpole1_bump n1_bump n2_bump 1k
Cpole1_bump n2_bump 0 {1/(2*3.14159265358979*100e3*1e3)}
Ebuffer1_bump n3_bump 0 n2_bump 0 1
Rpole2_bump n3_bump n4_bump 1k
Cpole2_bump n4_bump 0 {1/(2*3.14159265358979*1e9*1e3)}
Ebuffer2_bump n5_bump 0 n4_bump 0 {1200/200}
Rseries_bump n5_bump m_bump 1k
Rshunt_bump m_bump t_bump 200
Rtank_bump t_bump 0 2k
Ltank_bump t_bump 0 {100/(2*3.14159265358979*200e6)}
Ctank_bump t_bump 0 {1/(2*3.14159265358979*200e6*100)}
Ebuffer3_bump n6_bump 0 m_bump 0 1
Rout_bump n6_bump a_bump 1k
Cpole3_bump a_bump 0 {1/(2*3.14159265358979*3e9*1e3*(1e6/(1e6+1e3)))}
Vprobe_bump a_bump b_bump dc 0 ac 1
Iprobe_bump 0 b_bump dc 0 ac 0

* DIP: 1000 with poles at 300 kHz, 1 GHz and 2 GHz, and a series RLC notch at 100 MHz that takes the gain under 1
Rin_dip b_dip 0 1meg
Eamp_dip n1_dip 0 b_dip 0 -1000
Rpole1_dip n1_dip n2_dip 1k
Cpole1_dip n2_dip 0 {1/(2*3.14159265358979*300e3*1e3)}
Ebuffer1_dip n3_dip 0 n2_dip 0 1
Rseries_dip n3_dip m_dip 1k
Rnotch_dip m_dip k_dip 200
Lnotch_dip k_dip l_dip {1e3/(2*3.14159265358979*100e6)}
Cnotch_dip l_dip 0 {1/(2*3.14159265358979*100e6*1e3)}
Ebuffer2_dip n4_dip 0 m_dip 0 1
Rpole2_dip n4_dip n5_dip 1k
Cpole2_dip n5_dip 0 {1/(2*3.14159265358979*2e9*1e3)}
Ebuffer3_dip n6_dip 0 n5_dip 0 1
Rout_dip n6_dip a_dip 1k
Cpole3_dip a_dip 0 {1/(2*3.14159265358979*1e9*1e3*(1e6/(1e6+1e3)))}
Vprobe_dip a_dip b_dip dc 0 ac 1
Iprobe_dip 0 b_dip dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10k 20g
let bump_v1 = v(b_bump)
let dip_v1 = v(b_dip)
alter @Vprobe_bump[acmag] = 0
alter @Vprobe_dip[acmag] = 0
alter @Iprobe_bump[acmag] = 1
alter @Iprobe_dip[acmag] = 1
ac dec 100 10k 20g
let bump_i2 = -i(Vprobe_bump)
let dip_i2 = -i(Vprobe_dip)
let bump_v1_re = real(ac1.bump_v1)
let bump_v1_im = imag(ac1.bump_v1)
let dip_v1_re = real(ac1.dip_v1)
let dip_v1_im = imag(ac1.dip_v1)
let bump_i2_re = real(bump_i2)
let bump_i2_im = imag(bump_i2)
let dip_i2_re = real(dip_i2)
let dip_i2_im = imag(dip_i2)
wrdata loop.txt bump_v1_re bump_v1_im bump_i2_re bump_i2_im dip_v1_re dip_v1_im dip_i2_re dip_i2_im
.endc
.end
