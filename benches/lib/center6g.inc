* vtune for a 6 GHz center of the gain at the present code
* Each probe sweeps three points, 6 GHz and 5 MHz either side. The peak comes from a
* parabola through 1/|gain|^2 there, which is exact for a tank whose conductance and
* susceptance are linear in frequency, and vtune moves by secant steps until the peak is
* within 1 MHz of 6 GHz. The first step is 5 mV, to measure the slope, and no step is
* larger than 0.3 V. A search that ends elsewhere prints an error line, which fails the
* bench.
.control
set num_threads=1
let top = @vsupply[dc]
let at = @vtune_set[dc]
let before = -1
let offset_before = 0
let slope = 0
let probes = 0
let done = 0
while done = 0 & probes lt 12
  let probes = probes + 1
  set atname = "$&at"
  alter vtune_set dc = $atname
  ac lin 3 5.995g 6.005g
  let gain = mag(v(outp) - v(outn))
  let inverse = 1 / (gain * gain)
  let curve = (inverse[2] - 2 * inverse[1] + inverse[0]) / 5e13
  let tilt = (inverse[2] - inverse[0]) / 1e7
  let offset = 0
  let bent = curve gt 0
  if bent = 1
    let offset = -tilt / (2 * curve)
  end
  set offsetname = "$&offset"
  set bentname = "$&bent"
  destroy all
  echo "center probe: vtune $atname V, peak $offsetname Hz from 6 GHz"
  let offset = $offsetname
  if $bentname = 0
    let done = -1
  end
  if done = 0 & abs(offset) le 1e6
    let done = 1
  end
  if done = 0
    if before ge 0 & abs(at - before) gt 1e-9
      let turn = (offset - offset_before) / (at - before)
      if turn gt 0
        let slope = turn
      end
    end
    let before = at
    let offset_before = offset
    if slope gt 0
      let move = -offset / slope
    else
      let move = 5e-3
      if offset gt 0
        let move = -5e-3
      end
    end
    if abs(move) gt 0.3
      let move = 0.3 * move / abs(move)
    end
    let next = at + move
    if next lt 0
      let next = 0
    end
    if next gt top
      let next = top
    end
    if abs(next - at) lt 1e-9
      let done = -1
    end
    let at = next
  end
end
if done = 1
  set vtune6g = "$&at"
  alter vtune_set dc = $vtune6g
  echo "vtune for 6 GHz: $vtune6g V"
else
  echo "Error: no vtune puts the gain's peak within 1 MHz of 6 GHz"
end
.endc
