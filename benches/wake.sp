Sakvel wake-up: enable edge from a settled power-down to settled gain and phase at 6 GHz
.include benches/lib/frame.inc
* DC high for the center search; the transients set their own edges
ven en_src 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 50
vin sp sn dc 0 ac 1 sin(0 10m 6g)
.include benches/lib/center6g.inc

.control
set num_threads=1
let top = @vsupply[dc]
set vmax = "$&top"
save outp outn xdut.fast

* tank response for the phase tolerance
ac lin 401 5g 7g
wrdata wake_ac.dat v(outp,outn)
destroy all

* Every transient uses the same maximum step, because the settled run is the reference
* for the others and trapezoidal integration shifts the tank's center with the step (about
* 1.2 % at 10 ps).
set step = 10p
option method=trap
option klu

* settled reference: enabled from the operating point
alter @ven[pwl] = [ 0 $vmax 1 $vmax ]
tran $step 10n 0 $step
wrdata wake_settled.dat v(outp,outn)
destroy all

* wake from a settled power-down, read to 200 ns after the edge so that a slow drift
* after the 60 ns point fails too
* Every edge sits 1 ns into its run. The state before it is the operating point, so a
* longer lead only costs CPU.
alter @ven[pwl] = [ 0 0 1n 0 1.05n $vmax ]
tran $step 201.1n 0 $step
meas tran fast_rise when v(xdut.fast)=$vmax/2 rise=1
meas tran fast_fall when v(xdut.fast)=$vmax/2 fall=1
let pulse = (fast_fall - fast_rise) * 1e9
echo "pulse from power-down: $&pulse ns"
wrdata wake_off.dat v(outp,outn)
destroy all
.endc
.end
