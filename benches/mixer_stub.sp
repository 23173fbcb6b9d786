* mixstub: mixer input pair as a bench load
.subckt mixstub vdd vss inp inn

* input coupling
xcc_p inp gate_p cap_cmim w=20u l=20u $ 0.6 pF, about 15 times the gate, so 94 % of the pin reaches it
xcc_n inn gate_n cap_cmim w=20u l=20u $ matches xcc_p

* reference branch
* The stub takes its own bench reference, as the IP does, so its current holds
* whatever the follower's output common mode is at the corner.
iref_stub vdd gbias 20u $ 1:4 mirror, about 125 uA a device at tt with the drains near vdd
xm_ref gbias gbias vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ one finger of the input device

* gate bias
xrb_p gbias gate_p vss rhigh w=0.5u l=4u $ 12 kohm, with the coupling cap about 7 ns
xrb_n gbias gate_n vss rhigh w=0.5u l=4u $ matches xrb_p

* input pair
xm_p drain_p gate_p vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ size of a mixer's input device
xm_n drain_n gate_n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ size of a mixer's input device

* loads
xrl_p vdd drain_p vss rppd w=2u l=3u $ 400 ohm keeps the Miller gain low, as a switching quad would
xrl_n vdd drain_n vss rppd w=2u l=3u $ 400 ohm keeps the Miller gain low, as a switching quad would
.ends mixstub
