* tankind: lumped 1 nH differential tank inductor, center tap at ctap
.subckt tankind tankp tankn ctap
* 0.5 nH per half, 1 nH across tankp-tankn
l_p tankp mid_p 0.5n
l_n tankn mid_n 0.5n
* series loss for Q of 10 at 6 GHz: 2*pi*6G*0.5n/10
r_p mid_p ctap 1.885
r_n mid_n ctap 1.885
* interwinding and pad capacitance of a 1 nH octagonal spiral
c_p tankp 0 15f
c_n tankn 0 15f
.ends tankind
