* vtune for a 6 GHz center of the gain at the present code
.control
set num_threads=1
set lo = 0
let top = @vsupply[dc]
set hi = "$&top"
let step = 0
while step < 10
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vtune_set dc = $mid
  ac lin 201 5g 7g
  let gain = mag(v(outp) - v(outn))
  meas ac fpeak max_at gain
  if fpeak < 6e9
    set lo = $mid
  else
    set hi = $mid
  end
  destroy all
  let step = step + 1
end
let final = ($lo + $hi) / 2
set vtune6g = "$&final"
alter vtune_set dc = $vtune6g
echo "vtune for 6 GHz: $vtune6g V"
.endc
