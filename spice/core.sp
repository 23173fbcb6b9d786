* core: cross-coupled pair, tail DAC, varactors, band bank, Q-setting resistor and kick
.subckt core vdd vss tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias qres baseon kickp kickn

xpair tankp tankn tail vss xcp
xtail tail vss vdd dbias dq0 dq1 dq2 dq3 dq4 baseon dac
xvar tankp tankn vtune vss varactor
xband tankp tankn bandsel vdd vss bank
xqset tankp tankn qres vdd vss qset
xkick tankp tankn kickp kickn kick

.ends core
