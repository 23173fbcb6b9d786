Sakvel wake-up after short power-downs from the settled enabled state
.include benches/lib/frame.inc
ven en_src 0 dc {vdd}
ren en_src en 50
vin sp sn dc 0 ac 1 sin(0 10m 6g)

.control
set num_threads=1
let top = @vsupply[dc]
set vmax = "$&top"
save outp outn xdut.fast

* the same step as the settled reference
set step = 10p
option method=trap
option klu

* The edge back on is at 1 ns plus the off time, and each run ends 70 ns after it.
foreach off 10 50
  let rising = (1.05 + $off) * 1e-9
  let risen = rising + 50p
  set rising = "$&rising"
  set risen = "$&risen"
  alter @ven[pwl] = [ 0 $vmax 1n $vmax 1.05n 0 $rising 0 $risen $vmax ]
  let stop = rising + 70.1n
  set stop = "$&stop"
  tran $step $stop 0 $step
  meas tran fast_rise when v(xdut.fast)=$vmax/2 rise=1
  meas tran fast_fall when v(xdut.fast)=$vmax/2 fall=1
  let pulse = (fast_fall - fast_rise) * 1e9
  echo "pulse after $off ns off: $&pulse ns"
  wrdata wake_off{$off}.dat v(outp,outn)
  destroy all
end
.endc
.end
