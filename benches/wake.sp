Sakvel wake-up: enable edge to settled gain and phase at 6 GHz
.include benches/lib/frame.inc
* DC high for the center search; the transients set their own edges
ven en_src 0 dc {vdd} pwl(0 0 5n 0 5.05n {vdd})
ren en_src en 50
vin sp sn dc 0 ac 1 sin(0 10m 6g)
.include benches/lib/center6g.inc

.control
set num_threads=1
let top = @vsupply[dc]
set vmax = "$&top"

* tank response for the phase tolerance
ac lin 401 5g 7g
wrdata wake_ac.dat v(outp,outn)
destroy all

* settled reference: enabled from the operating point
option method=trap
alter @ven[pwl] = [ 0 $vmax 1 $vmax ]
tran 4p 20n 0 4p
wrdata wake_settled.dat v(outp,outn)
destroy all

* wake from a settled power-down
alter @ven[pwl] = [ 0 0 5n 0 5.05n $vmax ]
tran 4p 90n 0 4p
meas tran fast_rise when v(xdut.fast)=$vmax/2 rise=1
meas tran fast_fall when v(xdut.fast)=$vmax/2 fall=1
let pulse = (fast_fall - fast_rise) * 1e9
echo "pulse_ns = $&pulse"
wrdata wake_off.dat v(outp,outn)
destroy all

* short power-down pulses from the enabled state; the edge is at 5 ns plus the off time
foreach off 10 50
  let rising = (5.05 + $off) * 1e-9
  let risen = rising + 50p
  set rising = "$&rising"
  set risen = "$&risen"
  alter @ven[pwl] = [ 0 $vmax 5n $vmax 5.05n 0 $rising 0 $risen $vmax ]
  let stop = rising + 85n
  set stop = "$&stop"
  tran 4p $stop 0 4p
  meas tran fast_rise when v(xdut.fast)=$vmax/2 rise=1
  meas tran fast_fall when v(xdut.fast)=$vmax/2 fall=1
  let pulse = (fast_fall - fast_rise) * 1e9
  echo "pulse after $off ns off: $&pulse ns"
  wrdata wake_off{$off}.dat v(outp,outn)
  destroy all
end
.endc
.end
