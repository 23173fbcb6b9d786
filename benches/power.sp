Sakvel supply power at the Q-of-10 code after an enable edge
.include benches/lib/frame.inc
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 50
vin sp sn dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear

* The gm gates settle on the vbias filter with about 2 us, so the power is taken over the
* third microsecond and held against the second. A run still drifting prints no figure.
tran 0.1n 3u 0 1n
meas tran core_before avg i(vsupply) from=1u to=2u
meas tran core_current avg i(vsupply) from=2u to=3u
meas tran ref_current avg i(vrefsupply) from=2u to=3u
let drift = abs(core_current / core_before - 1) * 100
echo "core supply drift from the second to the third microsecond: $&drift %"
let power = -(core_current + ref_current) * @vsupply[dc] * 1e3
if drift lt 0.2
  echo "power_mw = $&power"
else
  echo "power not settled: $&power mW"
end
.endc
.end
