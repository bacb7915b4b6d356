Known-answer check of the sensor's shot-noise source: 1 nA into a noiseless 1 ohm

.include SENSOR
.temp TEMPERATURE
Iref pad 0 dc 0 ac 1
Rload pad 0 1 noisy=0
Xsensor pad 0 sensor cdet=1f

.control
set num_threads=1
noise v(pad) Iref lin 3 1meg 3meg
setplot noise1
echo "density" > density.txt
let density = onoise_spectrum[1]
echo "$&density" >> density.txt
.endc
.end
