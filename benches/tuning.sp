Sakvel tuning: center of both bands over vtune
.include benches/lib/frame.inc
.include benches/lib/enable_high.inc
vin sp sn dc 0 ac 1

.control
set num_threads=1
let top = @vsupply[dc]
set vmax = "$&top"
foreach band 0 1
  alter vband dc = $band * $vmax
  let index = 0
  while index < 13
    let level = index * top / 12
    set level = "$&level"
    alter vtune_set dc = $level
    ac lin 301 4.5g 7.5g
    set file = "tuning_band{$band}_{$&index}.dat"
    wrdata $file v(outp,outn)
    destroy all
    let index = index + 1
  end
end
.endc
.end
