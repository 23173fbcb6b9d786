* varactor: inversion-mode NMOS varactors, one per tank rail
.subckt varactor tankp tankn vtune vss

* The 6 GHz center sits near threshold, where the channel resistance sets the loss. At
* l=0.18u the kit's RF model reads a third less loss there than at l=0.25u for the same swing.
xm_varp vtune tankp vtune vss sg13_lv_nmos w=384u l=0.18u ng=192  $ six rows of 32; 11.7 % tuning in the low band at ss_hot
xm_varn vtune tankn vtune vss sg13_lv_nmos w=384u l=0.18u ng=192  $ matches xm_varp

.ends varactor
