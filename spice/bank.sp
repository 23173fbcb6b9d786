* bank: switched MIM band bank
.subckt bank tankp tankn bandsel vdd vss

* switched capacitors
xc_bankp tankp swp cap_cmim w=17.5u l=17.5u  $ 0.46 pF, gives 0.30 pF per side between on and off
xc_bankn tankn swn cap_cmim w=17.5u l=17.5u  $ matches xc_bankp
xm_bank swp bandsel swn vss sg13_lv_nmos w=480u l=0.13u ng=120  $ 1.9 ohm at ss_hot for a bank Q above 50

* Each switch node is driven to NOT bandsel by a weak inverter. Off, the nodes sit at vdd so the
* junctions stay reverse biased and small. On, they sit at vss for the full gate drive.
xm_downp swp bandsel vss vss sg13_lv_nmos w=0.5u l=1u  $ weak, only holds DC
xm_downn swn bandsel vss vss sg13_lv_nmos w=0.5u l=1u  $ weak, only holds DC
xm_upp swp bandsel vdd vdd sg13_lv_pmos w=0.5u l=1u    $ weak, only holds DC
xm_upn swn bandsel vdd vdd sg13_lv_pmos w=0.5u l=1u    $ weak, only holds DC

.ends bank
