* varactor: inversion-mode NMOS varactors, one per tank rail
.subckt varactor tankp tankn vtune vss

* Short channel keeps the channel loss low near threshold, where the 6 GHz center sits.
xm_varp vtune tankp vtune vss sg13_lv_nmos w=256u l=0.25u ng=128  $ 0.56 pF swing at ff and 1.08 V
xm_varn vtune tankn vtune vss sg13_lv_nmos w=256u l=0.25u ng=128  $ matches xm_varp

.ends varactor
