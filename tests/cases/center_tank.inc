* tank read as outp and outn, tuned by a junction varactor whose reverse bias is vtune,
* driven by an AC current; C_FIXED and CJO_TUNE are replaced by the test
vsupply vdd 0 1.2
vb outn 0 0
l1 outp outn 1n
r1 outp outn 2k
c1 outp outn C_FIXED
d1 outp bias dtune
ebias bias 0 vtune 0 1
vtune_set vtune 0 0.5
.model dtune d cjo=CJO_TUNE vj=0.7 m=0.5 is=1e-15
iin outn outp dc 0 ac 1m
