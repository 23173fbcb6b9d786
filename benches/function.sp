Sakvel whole circuit after an enable edge: center tone against f0/1.5 and 1.5 f0
.include benches/lib/frame.inc
ven en_src 0 dc {vdd} pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 50
* three 5 mV tones in series make the 100 ohm source; the center search uses the AC part
vin sp mid1 dc 0 ac 1 sin(0 5m 6g)
vlow mid1 mid2 dc 0 sin(0 5m 4g)
vhigh mid2 sn dc 0 sin(0 5m 9g)
.include benches/lib/center6g.inc

.control
set num_threads=1
save outp outn inp inn
option method=trap
option klu
* Against a 4 ps step at the four corners, the 8 ps step reads the gain at f0 0.02 to
* 0.05 dB lower and the selectivity 0.08 to 0.1 dB lower. The 1.5 f0 tone reads 0.3 dB low
* at 14 points a cycle, but f0/1.5 is the tone that sets the selectivity.
tran 8p 80n 0 8p
wrdata function.dat v(outp,outn) v(inp,inn)
.endc
.end
