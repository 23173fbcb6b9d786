* bench frame: supplies, reference, control pins, 100 ohm source network and stub load
* Plain Newton from the zero state never converges on the whole circuit, so every operating
* point goes straight to gmin stepping instead of spending 100 iterations first. Dynamic
* gmin stepping starts with a factor of 30 between its steps instead of ngspice's 10: at
* the four corners that took 220 Newton iterations an operating point on average instead
* of 314, and the tank's impedance at 6 GHz came out the same to six digits.
.option noopiter
.option gminfactor=30
.include spice/core.sp
.include spice/sakvel.sp
.include benches/mixer_stub.sp
.include benches/lib/codes.inc

* supplies, the reference and the stub on their own sources so power figures can leave them out
vsupply vdd 0 {vdd}
vrefsupply vref 0 {vdd}
vstubsupply vstub 0 {vdd}
iref vref iref 50u

* tuning pin through 1 kohm of source resistance
vtune_set vtune_src 0 {vtune0}
rtune vtune_src vtune 1k

* static control pins
vband band 0 {vdd*bandpin}
vq0 q0 0 {vdd*(floor(qcode/1)-2*floor(qcode/2))}
vq1 q1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq2 q2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq3 q3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq4 q4 0 {vdd*(floor(qcode/16)-2*floor(qcode/32))}

* calibration pins, idle in the manual mode unless a bench drives them
vqmode qmode 0 {vdd*qmodepin}
vsearch search 0 0
vkick kick 0 0
vdeten deten 0 0
vclk clk 0 0
cosc osc 0 10f

* 100 ohm differential source; the deck drives vin between sp and sn
* Its midpoint is grounded, as a transformer's grounded center tap holds an LNA output, so the input pins sit at 0 V DC.
rsp sp inp 50
rsn sn inn 50
rmid_p sp 0 1
rmid_n sn 0 1

xdut vdd 0 inp inn outp outn vtune iref en band q0 q1 q2 q3 q4 qmode search kick deten clk osc sakvel
xstub vstub 0 outp outn mixstub
