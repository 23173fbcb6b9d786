tank with a weak negative conductance that saturates
* Single-ended stand-in for one side of the tank: i = -g1*v + g3*v^3 has a limit cycle
* of amplitude sqrt(4*g1/(3*g3)). KICK_CHARGE is replaced by the test.
.param g1=0.39m amp=0.23
.param g3={4*g1/(3*amp*amp)}
l1 a 0 0.5n
c1 a 0 1.4p
bneg a 0 i = -g1*v(a) + g3*v(a)*v(a)*v(a)
ikick 0 a pulse(0 {KICK_CHARGE/100p} 1n 10p 10p 100p 1)
.control
set num_threads=1
tran 2p 30n 0 2p uic
wrdata OUT_FILE v(a)
.endc
.end
