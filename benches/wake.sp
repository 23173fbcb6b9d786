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

* settled reference: enabled from the operating point; its peak-to-peak output over the
* last 5 ns is the yardstick of the early stop below
alter @ven[pwl] = [ 0 $vmax 1 $vmax ]
tran $step 10n 0 $step
wrdata wake_settled.dat v(outp,outn)
let vd = v(outp) - v(outn)
meas tran ref_hi max vd from=5n to=10n
meas tran ref_lo min vd from=5n to=10n
let ref_pp = ref_hi - ref_lo
set ref_pp = "$&ref_pp"
destroy all

* wake from a settled power-down, read to 200 ns after the edge so that a slow drift
* after the 60 ns point fails too
* Every edge sits 1 ns into its run. The state before it is the operating point, so a
* longer lead only costs CPU.
* The run pauses 71.1 ns after the edge. A response whose peak-to-peak output over the
* last 5 ns is then more than 2 dB off the settled run's has a wake-up past 70 ns, which
* fails the specification's 60 ns whatever follows, so the run ends there and the
* measurement reads it as a lower bound. Any other response runs on to 200 ns.
alter @ven[pwl] = [ 0 0 1n 0 1.05n $vmax ]
stop when time > 72.1n
tran $step 201.1n 0 $step
let vd = v(outp) - v(outn)
meas tran late_hi max vd from=67.1n to=72.1n
meas tran late_lo min vd from=67.1n to=72.1n
let off_db = abs(db((late_hi - late_lo) / $ref_pp))
echo "amplitude 71.1 ns after the edge: $&off_db dB off the settled run"
if off_db gt 2
  echo "run from power-down: stopped"
else
  echo "run from power-down: resumed"
  delete all
  resume
end
meas tran fast_rise when v(xdut.fast)=$vmax/2 rise=1
meas tran fast_fall when v(xdut.fast)=$vmax/2 fall=1
let pulse = (fast_fall - fast_rise) * 1e9
echo "pulse from power-down: $&pulse ns"
wrdata wake_off.dat v(outp,outn)
destroy all
.endc
.end
