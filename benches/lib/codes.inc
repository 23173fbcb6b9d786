* trim and band settings of the benches
* qcode10 is the Q-of-10 code: the code nearest Q 10 in the qtrim scan at tt (ties go to the higher Q), used unchanged at every corner
.param qcode10=2
.param qcode=qcode10
* band pin 1 (high band) holds 6 GHz at every corner
.param band6g=1
.param bandpin=band6g
.param vtune0=0.67
* qmode pin 0 is the manual mode: base current off, Q-setting resistor out
.param qmodepin=0
