* core-alone trim frame: core, inductor model and rails, with the core's pins driven by the bench
vsupply vdd 0 {vdd}

* tuning pin through 1 kohm of source resistance
vtune_set vtune_src 0 0.73
rtune vtune_src vtune 1k

* bank on, so the low band. The gain stage and followers are not here to load the tank,
* and without their capacitance the high band no longer reaches down to 6 GHz at ss_hot.
vbandsel bandsel_src 0 {vdd}
rbandsel bandsel_src bandsel 1k

* code pins through 1 kohm, set by the scan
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

* DAC gate line
idbias vdd dbias 75u
xm_dbias dbias dbias 0 0 sg13_lv_nmos w=4u l=0.5u m=3  $ three units of the bias block's DAC replica, 25 uA each

* calibration controls in the manual mode: base off, Q-setting resistor out, kick at rest
vqres qres 0 0
vbaseon baseon 0 0
vkickp kickp 0 0
vkickn kickn 0 {vdd}

xind indp indn vdd tankind
xrails indp indn tankp tankn core_rails
xdut vdd 0 tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias qres baseon kickp kickn core
