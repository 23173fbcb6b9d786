parallel RLC tank with a chosen net conductance
* G_NET is replaced by the test; a negative value stands for an oscillating tank
iin 0 a ac 1
rnet a 0 {1/G_NET}
l1 a 0 0.5n
c1 a 0 1.4p
.control
set num_threads=1
ac lin 401 5g 7.5g
wrdata OUT_FILE v(a)
.endc
.end
