* mixstub: mixer input pair as a bench load
.subckt mixstub vdd vss inp inn

* input pair
xm_p drain_p inp common vss sg13_lv_nmos w=20u l=0.13u ng=4 $ size of a mixer's input device
xm_n drain_n inn common vss sg13_lv_nmos w=20u l=0.13u ng=4 $ size of a mixer's input device

* loads
xrl_p vdd drain_p vss rppd w=2u l=3u $ 400 ohm keeps the Miller gain low, as a switching quad would
xrl_n vdd drain_n vss rppd w=2u l=3u $ 400 ohm keeps the Miller gain low, as a switching quad would

* tail
* The gates sit at 0.36 to 0.65 V over the corners, so the tail is a small
* resistor and the pair runs from 0.3 mA down to nearly off at ss_cold.
xrt common vss vss rppd w=2u l=1.5u $ about 230 ohm, a small drop that still sets a tail
.ends mixstub
