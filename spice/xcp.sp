* xcp: cross-coupled NMOS pair on the tank rails
.subckt xcp tankp tankn tail vss

* pair, one instance per side so mismatch is drawn per device
xm_p tankp tankn tail vss sg13_lv_nmos w=72u l=0.13u ng=36  $ gm/Id above 10 at full scale, 8.3 mS at ss_hot
xm_n tankn tankp tail vss sg13_lv_nmos w=72u l=0.13u ng=36  $ matches xm_p

.ends xcp
