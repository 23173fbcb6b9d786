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
option method=trap
tran 4p 80n 0 4p
wrdata function.dat v(outp,outn) v(inp,inn)
.endc
.end
