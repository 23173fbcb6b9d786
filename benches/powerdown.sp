Sakvel supply current with enable low, over the pin states
.include benches/lib/frame.inc
ven en_src 0 0
ren en_src en 50
vin sp sn dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear
let top = @vsupply[dc]
set vmax = "$&top"

* band, every code bit and vtune at each end of their range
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
      tran 5n 1u
      wrdata powerdown_band{$band}_code{$code}_vtune{$tune}.dat i(vsupply)
      destroy all
    end
  end
end
.endc
.end
