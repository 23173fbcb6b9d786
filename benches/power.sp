Sakvel supply power at the Q-of-10 code after an enable edge
.include benches/lib/frame.inc
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 50
vin sp sn dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 50p 300n
meas tran core_current avg i(vsupply) from=200n to=300n
meas tran ref_current avg i(vrefsupply) from=200n to=300n
let power = -(core_current + ref_current) * @vsupply[dc] * 1e3
print power
echo "power_mw = $&power"
.endc
.end
