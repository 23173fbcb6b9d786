Sakvel supply current with enable low
.include benches/lib/frame.inc
ven en_src 0 0
ren en_src en 50
vin sp sn dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 1n 2u
meas tran idle avg i(vsupply) from=1u to=2u
let idd = -idle * 1e6
echo "idd_ua = $&idd"
.endc
.end
