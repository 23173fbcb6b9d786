* dac: 5-bit binary tail current DAC on the dbias line
.subckt dac tail vss vdd dbias dq0 dq1 dq2 dq3 dq4 baseon

* bit switches
xm_sw0 tail dq0 n0 vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1   $ 4 um per unit keeps the drop near 40 mV at ss_cold
xm_sw1 tail dq1 n1 vss sg13_lv_nmos w=8u l=0.13u ng=4 m=2   $ scaled with the bit
xm_sw2 tail dq2 n2 vss sg13_lv_nmos w=8u l=0.13u ng=4 m=4   $ scaled with the bit
xm_sw3 tail dq3 n3 vss sg13_lv_nmos w=8u l=0.13u ng=4 m=8   $ scaled with the bit
xm_sw4 tail dq4 n4 vss sg13_lv_nmos w=8u l=0.13u ng=4 m=16  $ scaled with the bit
xm_swb tail baseon nb vss sg13_lv_nmos w=8u l=0.13u ng=4 m=12  $ base, on only in the calibrated mode

* mirror units, two dbias units (50 uA) per LSB
xm_unit0 n0 dbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2   $ dbias unit, same w and l as the bias replica
xm_unit1 n1 dbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=4   $ dbias unit
xm_unit2 n2 dbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=8   $ dbias unit
xm_unit3 n3 dbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=16  $ dbias unit
xm_unit4 n4 dbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=32  $ dbias unit

* Base current of twelve LSBs, a few codes under the lowest bare threshold (ff_cold with
* the cold inductor), so the binary code spans the thresholds of every corner with 20 % gm
* to spare at ss_hot with the hot inductor.
xm_unitb nb dbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=24  $ dbias unit

.ends dac
