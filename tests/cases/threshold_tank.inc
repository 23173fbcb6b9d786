* tank tuned by a junction varactor on vtune, whose conductance falls by G_STEP a code
* C_FIXED, CJO_TUNE and G_STEP are replaced by the test
vsupply vdd 0 1.2
vb b 0 0
l1 a b 1n
r1 a b 2k
c1 a b C_FIXED
d1 a vtune dtune
d2 a q4 dcode
bgain a b i = -G_STEP * (v(q0) + 2 * v(q1) + 4 * v(q2) + 8 * v(q3) + 16 * v(q4)) / 1.2 * v(a, b)
vtune_set vtune 0 0.5
.model dtune d cjo=CJO_TUNE vj=0.7 m=0.5 is=1e-15
.model dcode d cjo=0.1p vj=0.7 m=0.5 is=1e-15

* code pins
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
rq0 q0 0 1k
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 0 1k
