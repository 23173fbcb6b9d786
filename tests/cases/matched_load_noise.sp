100 ohm differential source into a 100 ohm load
* A noiseless ideal amplifier would read 0 dB; the matched resistive load adds its own noise.
vin sp sn dc 0 ac 1
rmid_p sp 0 1
rmid_n sn 0 1
rsp sp inp 50
rsn sn inn 50
rload inp inn 100
.control
set num_threads=1
noise v(inp,inn) vin lin 3 5.99g 6.01g
setplot noise1
wrdata OUT_FILE inoise_spectrum
.endc
.end
