galpeak noise bench: .noise at the output with the leakage shot noise, and the 10 fC peak

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

* The plots sweep the detector with signoff sim --at cdet=..., which overrides this value.
.param cdet=47p

vdd vdd 0 {vdd}
Xsensor pad 0 sensor cdet={cdet}
Xsignal pad 0 charge q=10f start=50n
Iref pad 0 dc 0 ac 1
Xchannel pad out vdd 0 0 vdd 0 channel
Cload out 0 2p

* The operating point goes straight to source stepping (gminsteps=0), which converged in about 100 iterations
* where dynamic gmin stepping took some 2,000 on the extracted cells, and gave the same small-signal figures.
.options method=gear reltol=1e-4 noopiter gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Iref dec 20 1k 10g
setplot noise2
echo "onoise_total" > noise_total.txt
echo "$&onoise_total" >> noise_total.txt
save v(out)
tran 0.1n 450n 0 0.5n
wrdata noise_pulse.txt v(out)
.endc
.end
