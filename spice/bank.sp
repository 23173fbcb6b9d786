* bank: switched MIM band bank
.subckt bank tankp tankn bandsel vdd vss

* switched capacitors
xc_bankp tankp swp cap_cmim w=17u l=17u  $ 0.44 pF; bottom of the low band 5.38 GHz at the slow process with fast passives, 85 C
xc_bankn tankn swn cap_cmim w=17u l=17u  $ matches xc_bankp
* The switch's off capacitance sits in series with the MIM in the high band and sets its top, so
* the switch is no wider than the low band's loss allows.
xm_bank swp bandsel swn vss sg13_lv_nmos w=240u l=0.13u ng=60  $ 3.7 ohm at ss_hot, bank Q 37 at 5.4 GHz

* Each switch node is driven to NOT bandsel by a weak inverter. Off, the nodes sit at vdd so the
* junctions stay reverse biased and small. On, they sit at vss for the full gate drive.
xm_downp swp bandsel vss vss sg13_lv_nmos w=0.5u l=1u  $ weak, only holds DC
xm_downn swn bandsel vss vss sg13_lv_nmos w=0.5u l=1u  $ weak, only holds DC
xm_upp swp bandsel vdd vdd sg13_lv_pmos w=0.5u l=1u    $ weak, only holds DC
xm_upn swn bandsel vdd vdd sg13_lv_pmos w=0.5u l=1u    $ weak, only holds DC

.ends bank
