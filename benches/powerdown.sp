Sakvel supply current after an enable edge into power-down, over the pin states
.include benches/lib/frame.inc
* Each run starts enabled at its operating point and enable falls 10 ns in, so the
* power-down state is the one that the circuit reaches, not a DC solution of its own (a
* balanced latch, or a failed operating point that becomes a transient one).
ven en_src 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.05n 0)
ren en_src en 50
vin sp sn dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear
let top = @vsupply[dc]
set vmax = "$&top"

* band, every code bit, vtune at each end of its range, and the calibration pins (qmode,
* search, kick, deten and clk) all low or all high
foreach cal 0 1
  alter vqmode dc = $cal * $vmax
  alter vsearch dc = $cal * $vmax
  alter vkick dc = $cal * $vmax
  alter vdeten dc = $cal * $vmax
  alter vclk dc = $cal * $vmax
  foreach band 0 1
    alter vband dc = $band * $vmax
    foreach code 0 31
      let level = $code / 31 * top
      set level = "$&level"
      alter vq0 dc = $level
      alter vq1 dc = $level
      alter vq2 dc = $level
      alter vq3 dc = $level
      alter vq4 dc = $level
      foreach tune 0 1
        alter vtune_set dc = $tune * $vmax
* the post reads the last half microsecond and holds it against the one before; steps of up
* to 50 ns read the same as 5 ns to 0.03 %, because the current after the edge moves with
* the bias filters' time constants of hundreds of ns
        tran 50n 3u
        wrdata powerdown_cal{$cal}_band{$band}_code{$code}_vtune{$tune}.dat i(vsupply)
        destroy all
      end
    end
  end
end
.endc
.end
