differential LC with a known center
* 0.5 nH and 1.4 pF per side, so f0 = 6.0154 GHz; G_SIDE is replaced by the test
itest b a dc 0 ac 1
l_a a mid 0.5n
l_b b mid 0.5n
vmid mid 0 0
c_a a 0 1.4p
c_b b 0 1.4p
r_a a 0 {1/G_SIDE}
r_b b 0 {1/G_SIDE}
.control
set num_threads=1
ac lin 401 4.5g 8.5g
wrdata OUT_FILE v(a, b)
.endc
.end
