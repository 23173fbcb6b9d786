* supply current and wake-up of the bias block with its loads, no RF signal
* The blocks are placed here one by one, so the top level's own wiring is not in this bench.
vsupply vdd 0 {vdd}
vrefsupply vref 0 {vdd}
iref vref iref 50u

* enable through 50 ohm; the deck sets its waveform
ven en_src 0 dc 0
ren en_src en 50

* static pins
vband band 0 {vdd*band6g}
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vtune_set vtune_src 0 {vtune0}
rtune vtune_src vtune 1k

* 100 ohm differential source at rest, midpoint grounded as in the whole-circuit frame
vin sp sn dc 0
rsp sp inp 50
rsn sn inn 50
rmid_p sp 0 1
rmid_n sn 0 1

* calibration pins idle, the manual mode
vqmode qmode 0 0
vsearch search 0 0
vkick kick 0 0
vdeten deten 0 0

xdrive vdd 0 en band q0 q1 q2 q3 q4 qmode search kick deten bandsel dq0 dq1 dq2 dq3 dq4 enb
+ qres baseon kickp kickn deton drive
xbias vdd 0 iref en nbias vbias dbias sbias fast bias
xgm vdd 0 inp inn tankp tankn nbias vbias fast gm
xcore vdd 0 tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias qres baseon kickp kickn core
xfollower vdd 0 tankp tankn outp outn sbias follower
xind indp indn vdd tankind
xrails indp indn tankp tankn core_rails
