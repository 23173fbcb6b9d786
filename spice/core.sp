* core: cross-coupled pair, tail DAC, varactors and band bank
.subckt core vdd vss tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias

xpair tankp tankn tail vss xcp
xtail tail vss vdd dbias dq0 dq1 dq2 dq3 dq4 dac
xvar tankp tankn vtune vss varactor
xband tankp tankn bandsel vdd vss bank

.ends core
