* core alone with the inductor model and the rails, its DAC line from the bias block
* The deck sets itank, the gain stage's drain current per side from the port bench.

* tuning pin through 1 kohm of source resistance
vtune_set vtune_src 0 {vtune0}
rtune vtune_src vtune 1k

* bank off (band pin 1) until the deck alters it
vbandsel bandsel_src 0 0
rbandsel bandsel_src bandsel 1k

* code pins through 1 kohm
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
rq0 q0 dq0 1k
rq1 q1 dq1 1k
rq2 q2 dq2 1k
rq3 q3 dq3 1k
rq4 q4 dq4 1k

* The gain stage's drain current drops a few mV across the inductor and rails, which moves
* the varactor's bias by as much. A DC sink stands in for it and adds no admittance.
idrain_p tankp 0 dc {itank}
idrain_n tankn 0 dc {itank}

* calibration controls in the manual mode: base off, Q-setting resistor out, kick at rest
vqres qres 0 0
vbaseon baseon 0 0
vkickp kickp 0 0
vkickn kickn 0 {vdd}

xind indp indn vdd tankind
xrails indp indn tankp tankn core_rails
xdut vdd 0 tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias qres baseon kickp kickn core

* current into tankp and out of tankn, so v(tankp, tankn) is the differential impedance
itest tankn tankp dc 0 ac 1
