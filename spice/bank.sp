* bank: switched MIM band bank
.subckt bank tankp tankn bandsel vdd vss

* switched capacitors
xc_bankp tankp swp cap_cmim w=16.5u l=16.5u  $ 0.41 pF, sized with the varactor to keep both band ends about 1 % inside 6.59 and 5.35 GHz
xc_bankn tankn swn cap_cmim w=16.5u l=16.5u  $ matches xc_bankp
* The switch's off capacitance sits in series with the MIM in the high band and sets its top, so
* the switch is no wider than the low band's loss allows.
xm_bank swp bandsel swn vss sg13_lv_nmos w=256u l=0.13u ng=64  $ 3.4 ohm at ss_hot, bank Q 42 at 5.4 GHz

* Each switch node is driven to NOT bandsel by a weak inverter. Off, the nodes sit at vdd so the
* junctions stay reverse biased and small. On, they sit at vss for the full gate drive.
xm_downp swp bandsel vss vss sg13_lv_nmos w=0.5u l=1u  $ weak, only holds DC
xm_downn swn bandsel vss vss sg13_lv_nmos w=0.5u l=1u  $ weak, only holds DC
xm_upp swp bandsel vdd vdd sg13_lv_pmos w=0.5u l=1u    $ weak, only holds DC
xm_upn swn bandsel vdd vdd sg13_lv_pmos w=0.5u l=1u    $ weak, only holds DC

.ends bank
