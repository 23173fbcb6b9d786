* kick: capacitors that put a differential charge on the tank from complementary edges
.subckt kick tankp tankn kickp kickn

xc_kp tankp kickp cap_cmim w=3.6u l=3.6u  $ about 25 fC from a 1.2 V edge, near 20 mV across the tank
xc_kn tankn kickn cap_cmim w=3.6u l=3.6u  $ matches xc_kp

.ends kick
