* qset: switched Q-setting resistor across the tank rails
.subckt qset tankp tankn qres vdd vss

* DC blocks, so the switch sits at vss with full gate drive
xc_qp tankp ap cap_cmim w=20u l=20u  $ 0.6 pF, 44 ohm at 6 GHz against 650 ohm of resistor
xc_qn tankn an cap_cmim w=20u l=20u  $ matches xc_qp

* resistor halves
xr_qp ap sp vss rppd w=2u l=3.9u  $ switched increment 1.44 mS per side at ss_hot and res_wcs, 1.81 mS at ff_cold and res_bcs
xr_qn an sn vss rppd w=2u l=3.9u  $ matches xr_qp

* The switch's two nodes sit behind the resistors, so their capacitance loads the tank by
* (omega C)^2 R with the switch off. Its width holds each node under 10 fF with the wiring
* at the cost of about 150 ohm on, 12 % of the resistor.
xm_q sp qres sn vss sg13_lv_nmos w=6u l=0.13u ng=2  $ about 150 ohm at ss_hot

* weak inverter on both switch nodes, as in the bank: vss when on, vdd when off
xm_downp sp qres vss vss sg13_lv_nmos w=0.3u l=1u  $ narrowest, only holds DC
xm_downn sn qres vss vss sg13_lv_nmos w=0.3u l=1u  $ narrowest, only holds DC
xm_upp sp qres vdd vdd sg13_lv_pmos w=0.3u l=1u    $ narrowest, only holds DC
xm_upn sn qres vdd vdd sg13_lv_pmos w=0.3u l=1u    $ narrowest, only holds DC

.ends qset
