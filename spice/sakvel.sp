* sakvel: preselector top level
.subckt sakvel vdd vss inp inn outp outn vtune iref en band q0 q1 q2 q3 q4 qmode search kick deten clk osc
xdrive vdd vss en band q0 q1 q2 q3 q4 qmode search kick deten bandsel dq0 dq1 dq2 dq3 dq4 enb
+ qres baseon kickinp kickinn deton drive
xkickdrive vdd vss kickinp kickinn kickp kickn kickdrive
xbias vdd vss iref en nbias vbias dbias sbias fast bias
xgm vdd vss inp inn tankp tankn nbias vbias fast gm
xcore vdd vss tankp tankn vtune bandsel dq0 dq1 dq2 dq3 dq4 dbias qres baseon kickp kickn core
xfollower vdd vss tankp tankn outp outn sbias follower
xdet vdd vss outp outn clk deton osc det

* tank inductor, off the core
xind indp indn vdd tankind
* tank rails between the inductor ports and the core
xrails indp indn tankp tankn core_rails
.ends sakvel
