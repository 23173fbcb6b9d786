Sakvel calibration detector through the follower and its stub load
* The follower is driven at its tank-side inputs from vdd plus a 6 GHz differential tone
* through 10 ohm, and the detector sits on the follower outputs beside the mixer stub.
.include benches/mixer_stub.sp

vsupply vdd 0 {vdd}
vdetsupply vdet 0 {vdd}
vstubsupply vstub 0 {vdd}

* follower sink bias: a replica diode of three sink units at about 28 uA each
isb vdd sbias 83u
xm_sb sbias sbias 0 0 sg13_lv_nmos w=2u l=0.25u m=3

* tank-side drive; v(envs) is the tank's differential peak amplitude in volts
venv envs 0 pwl(0 0 1 0)
bp tps 0 v = {vdd} + 0.5*v(envs)*sin(2*3.14159265*6e9*time) + v(acp)
bn tns 0 v = {vdd} - 0.5*v(envs)*sin(2*3.14159265*6e9*time) - v(acp)
vac acp 0 dc 0 ac 0.5
rtp tps tankp 10
rtn tns tankn 10
xf vdd 0 tankp tankn outp outn sbias follower
xstub vstub 0 outp outn mixstub

* the detector, with a zero-volt source in each input for its load current
vip outp dp 0
vin outn dn 0
xdet vdet 0 dp dn clk deten osc det
cosc osc 0 10f

* clock and enable through 100 ohm with 80 ps edges; the deck sets their waveforms
vclk clks 0 pwl(0 0 1 0)
rclk clks clk 100
vden dens 0 pwl(0 0 1 0)
rden dens deten 100

.control
set num_threads=1
option reltol=1e-4 method=trap noopiter
save v(osc) v(outp) v(outn) i(vdetsupply) i(vip)
let vd = @vsupply[dc]

* enable edge, then a window with no tone: off and on current, the glitch on the outputs at
* the clock edges, and the decision with no envelope at all. The off current is read after
* the start-up transient, and the window opens 1.2 us after the enable edge, because the
* memory takes up to about 0.8 us to settle at ss_cold.
alter @vden[pwl] = [ 0 0 300n 0 300.08n $&vd ]
alter @vclk[pwl] = [ 0 0 1500n 0 1500.08n $&vd 1550n $&vd 1550.08n 0 ]
tran 100p 1555n 0 100p
meas tran ioff avg i(vdetsupply) from=200n to=290n
meas tran ion avg i(vdetsupply) from=1300n to=1490n
meas tran idle find v(osc) at=1554n
let dif = v(outp) - v(outn)
meas tran dmean avg dif from=1300n to=1490n
meas tran dmax max dif from=1495n to=1554n
meas tran dmin min dif from=1495n to=1554n
let idd_off_na = -ioff * 1e9
let idd_on_ua = -ion * 1e6
let glitch = max(abs(dmax - dmean), abs(dmin - dmean)) * 1e3
let decide_none = idle / vd
echo "idd_off_na = $&idd_off_na"
echo "idd_on_ua = $&idd_on_ua"
echo "kickback_mv = $&glitch"
echo "decide_none = $&decide_none"
destroy all

* a 20 mV kick whose envelope falls to 4.5 mV over 90 ns, then one that rises to 90 mV over
* 90 ns, both in straight segments: the detector tracks for 10 ns after each kick and
* decides 80 ns after it
alter @vden[pwl] = [ 0 $&vd 1 $&vd ]
alter @vclk[pwl] = [ 0 0 20n 0 20.08n $&vd 100n $&vd 100.08n 0 130n 0 130.08n $&vd 210n $&vd 210.08n 0 ]
alter @venv[pwl] = [ 0 0 10n 0 10.01n 20m 100n 4.47m 110n 3.79m 120n 0 120.01n 20m 210n 89.6m 220n 105m ]
tran 8p 215n 0 8p
meas tran decay find v(osc) at=104n
meas tran grow find v(osc) at=214n
let decide_decay = decay / vd
let decide_grow = grow / vd
echo "decide_decay = $&decide_decay"
echo "decide_grow = $&decide_grow"
destroy all

* load on outp at 6 GHz, enabled and tracking
alter @venv[pwl] = [ 0 0 1 0 ]
ac lin 1 6e9 6e9
let y = i(vip) / v(outp)
let cl = imag(y) / (2*pi*6e9) * 1e15
echo "load_ff = $&cl"
.endc
.end
