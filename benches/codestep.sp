Sakvel tail DAC settling after a code step, enable high, calibrated mode
.include benches/lib/frame.inc
.include benches/lib/enable_high.inc
vin sp sn dc 0

.control
set num_threads=1
option reltol=1e-4 method=gear noopiter
let top = @vsupply[dc]
set vmax = "$&top"
save i(vsupply) xdut.dbias

* Results that outlive each run's plot are kept in vectors of the constant plot.
let settled = vector(32)
let worst = vector(3) * 0
let settle = 0
let unsettled = 0
let lsb = 0
let idd_none = 0

* The step and the settled runs share one maximum step, so that the integration error
* is the same in both. A 0.2 ns step moves the errors by about 0.001 % of the tail.
set step = 0.5n
set edge = 5n
set length = 310n
set short = 25n
set limit_pct = 0.3

* manual mode at code 0, no tail current at all: the zero of the tail estimate
alter vqmode dc = 0
foreach bit 0 1 2 3 4
  alter vq{$bit} dc = 0
end
tran $step $short 0 $step
meas tran idd_off avg i(vsupply) from=5n to=$short
let const.idd_none[0] = idd_off
destroy all

* settled supply current at each final code, calibrated mode, from its operating point
alter vqmode dc = $vmax
foreach code 0 15 16
  foreach bit 0 1 2 3 4
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $vmax
    alter vq{$bit} dc = $&level
  end
  tran $step $short 0 $step
  meas tran idd_settled avg i(vsupply) from=5n to=$short
  meas tran idd_low min i(vsupply) from=5n to=$short
  meas tran idd_high max i(vsupply) from=5n to=$short
  meas tran dbias_settled avg v(xdut.dbias) from=5n to=$short
  let spread = (idd_high - idd_low) / (const.idd_none - idd_settled) * 100
  echo "code $code settled: supply $&idd_settled A, dbias $&dbias_settled V, spread $&spread % of the tail"
  let const.settled[$code] = idd_settled
  destroy all
end
let lsb = settled[15] - settled[16]
let tail15 = idd_none - settled[15]
echo "tail current at code 15: $&tail15 A, one LSB from 15 to 16: $&lsb A"

* code steps with 100 ps edges at the pins, each from the operating point at its first code
compose firsts values 16 15 31
compose finals values 15 16 0
let index = 0
while index < 3
  let first = firsts[index]
  let final = finals[index]
  set first = "$&first"
  set final = "$&final"
  foreach bit 0 1 2 3 4
    let before = (floor($first / 2^$bit) - 2 * floor($first / 2^($bit + 1))) * $vmax
    let after = (floor($final / 2^$bit) - 2 * floor($final / 2^($bit + 1))) * $vmax
    let rise = $edge + 100p
    alter @vq{$bit}[pwl] = [ 0 $&before $edge $&before $&rise $&after ]
  end
  tran $step $length 0 $step

  let reference = const.settled[$final]
  let tail = const.idd_none - reference
  let error_pct = (reference - i(vsupply)) / tail * 100
  let column = 0
  foreach delay 75 150 300
    let centre = $edge + $delay * 1n
    let from = centre - 1n
    let to = centre + 1n
    meas tran error_at avg error_pct from=$&from to=$&to
    let lsb_pct = error_at * tail / const.lsb
    echo "step $first to $final, $delay ns after: $&error_at % of the tail, $&lsb_pct % of an LSB"
    let const.worst[column] = max(const.worst[column], abs(error_at))
    let column = column + 1
  end

  * last sample outside the band; the edge itself counts, so a clean step reads 0 ns
  let outside = abs(error_pct) gt $limit_pct
  let late = vecmax(time * outside) - $edge
  let late = max(late, 0)
  let end_time = vecmax(time) - $edge
  if late gt end_time - 10n
    let const.unsettled[0] = 1
  end
  let late_ns = late * 1e9
  echo "step $first to $final: outside $limit_pct % of the tail until $&late_ns ns after the edge"
  let const.settle[0] = max(const.settle, late_ns)
  destroy all
  let index = index + 1
end

let worst75 = worst[0]
let worst150 = worst[1]
let worst300 = worst[2]
echo "err_pct_75ns = $&worst75"
echo "err_pct_150ns = $&worst150"
echo "err_pct_300ns = $&worst300"
if unsettled
  echo "tail still outside $limit_pct % at the end of a run, no settling time"
else
  echo "settle_ns = $&settle"
end
.endc
.end
