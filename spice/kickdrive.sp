* kickdrive: buffers that drive the kick capacitors with sharp edges
.subckt kickdrive vdd vss kickinp kickinn kickp kickn

* The kick's charge reaches the tank's 6 GHz mode only if the edge is short against the
* 167 ps period. The logic cells that make kickinp and kickinn are slow at 1.08 V, so a small
* inverter takes the edge from them and a large one drives the capacitor.
xm_pn1 kickpb kickinp vss vss sg13_lv_nmos w=1u l=0.13u     $ light load on the logic cell
xm_pp1 kickpb kickinp vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_nn1 kicknb kickinn vss vss sg13_lv_nmos w=1u l=0.13u     $ matches xm_pn1
xm_np1 kicknb kickinn vdd vdd sg13_lv_pmos w=2u l=0.13u

* Each capacitor hangs on a tank rail, so the driver's on-resistance in series with it loads
* the tank by (omega C)^2 R. About 100 ohm keeps that under 0.1 mS.
xm_pn2 kickp kickpb vss vss sg13_lv_nmos w=6u l=0.13u ng=3  $ about 100 ohm at tt
xm_pp2 kickp kickpb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ about 130 ohm at tt
xm_nn2 kickn kicknb vss vss sg13_lv_nmos w=6u l=0.13u ng=3  $ matches xm_pn2
xm_np2 kickn kicknb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ matches xm_pp2

* wire loads
cwire_kickp kickp vss 5f  $ wire-load estimate, driver to the core's kick pin
cwire_kickn kickn vss 5f  $ wire-load estimate, driver to the core's kick pin

.ends kickdrive
