galpeak package bench: two channels on packaged supply pins, a third on an ideal supply

.include benches/sensor.spice
.include cells/shaper.spice
.include cells/channel.spice

* BOARD AND PACKAGE
vdd board_vdd 0 {vdd}
Lvdd board_vdd lead_vdd 1n
Rvdd lead_vdd chip_vdd 0.5
Lvss 0 lead_vss 1n
Rvss lead_vss chip_vss 0.5
Lvssin 0 lead_vssin 1n
Rvssin lead_vssin chip_vssin 0.5
Lvddo board_vdd lead_vddo 1n
Rvddo lead_vddo chip_vddo 0.5
Lvsso 0 lead_vsso 1n
Rvsso lead_vsso chip_vsso 0.5
Cdecouple chip_vdd chip_vss 100p
Cdecouple_output chip_vddo chip_vsso 100p

* PACKAGED CHANNELS
* The detectors return to the board ground, beyond the vssin bond wire, so the drop across it is in series with each.
Xsensor_packaged pad_packaged 0 sensor
Xsignal_packaged10 pad_packaged 0 charge q=10f start=350n
Xsignal_packaged50 pad_packaged 0 charge q=50f start=650n
Xchannel_packaged pad_packaged out_packaged chip_vdd chip_vss chip_vssin chip_vddo chip_vsso channel
Cload_packaged out_packaged 0 2p

Xsensor_neighbour pad_neighbour 0 sensor
Xsignal_neighbour50 pad_neighbour 0 charge q=50f start=50n
Xchannel_neighbour pad_neighbour out_neighbour chip_vdd chip_vss chip_vssin chip_vddo chip_vsso channel
Cload_neighbour out_neighbour 0 2p

* IDEAL CHANNEL
Xsensor_ideal pad_ideal 0 sensor
Xsignal_ideal10 pad_ideal 0 charge q=10f start=350n
Xsignal_ideal50 pad_ideal 0 charge q=50f start=650n
Xchannel_ideal pad_ideal out_ideal board_vdd 0 0 board_vdd 0 channel
Cload_ideal out_ideal 0 2p

* TIME-STEP GUIDE
* Idle sources whose corners, 0.5 ns apart over the first 100 ns of each pulse, keep the steps short there only.
Vguide50 guide50 0 pulse(0 1 48n 0.5n 0.5n 0.5n 2n 50)
Rguide50 guide50 0 1meg
Vguide350 guide350 0 pulse(0 1 348n 0.5n 0.5n 0.5n 2n 50)
Rguide350 guide350 0 1meg
Vguide650 guide650 0 pulse(0 1 648n 0.5n 0.5n 0.5n 2n 50)
Rguide650 guide650 0 1meg

.options method=gear reltol=1e-4 noopiter klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_packaged) v(out_neighbour) v(out_ideal)
tran 0.1n 950n 0 5n
wrdata package.txt v(out_packaged) v(out_neighbour) v(out_ideal)
.endc
.end
