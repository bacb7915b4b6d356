Known-answer loop for the return-ratio measurement: inverting amplifier, 1000, poles at 1 MHz and 1.2 GHz

* The amplifier input is node b, its output node a; Rin and Rout load the break as a real stage would.
Rin b 0 1meg
Eamp n1 0 b 0 -1000
Rpole1 n1 n2 1k
Cpole1 n2 0 159.155p
Ebuffer n3 0 n2 0 1
Rout n3 a 1k
Cpole2 a 0 {1/(2*3.14159265358979*1.2e9*1e3*(1e6/(1e6+1e3)))}
Vprobe_ideal a b dc 0 ac 1
Iprobe_ideal 0 b dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 20g
let ideal_v1 = v(b)
alter @Vprobe_ideal[acmag] = 0
alter @Iprobe_ideal[acmag] = 1
ac dec 40 10k 20g
let ideal_i2 = -i(Vprobe_ideal)
let ideal_v1_re = real(ac1.ideal_v1)
let ideal_v1_im = imag(ac1.ideal_v1)
let ideal_i2_re = real(ideal_i2)
let ideal_i2_im = imag(ideal_i2)
wrdata loop.txt ideal_v1_re ideal_v1_im ideal_i2_re ideal_i2_im
.endc
.end
