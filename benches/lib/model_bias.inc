* block bench frame: supply, reference and the bias block, enabled
vsupply vdd 0 {vdd}
vrefsupply vref 0 {vdd}
iref vref iref 50u
ven en_src 0 {vdd}
ren en_src en 50
xbias vdd 0 iref en nbias vbias dbias sbias fast bias
