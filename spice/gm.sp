* gm: rsil-degenerated input pair
.subckt gm vdd vss inp inn tankp tankn nbias vbias fast

* input coupling
xcc_p inp gate_p cap_cmim w=36u l=36u $ 1.9 pF, about 14 ohm at 6 GHz, 0.9 of the pin voltage reaches the gate
xcc_n inn gate_n cap_cmim w=36u l=36u $ 1.9 pF, about 14 ohm at 6 GHz, 0.9 of the pin voltage reaches the gate

* gate bias
xrb_p vbias gate_p vss rppd w=0.5u l=19u $ 10 kohm, 0.5 % of the source noise, 21 ns with the bypass open
xrb_n vbias gate_n vss rppd w=0.5u l=19u $ 10 kohm, 0.5 % of the source noise, 21 ns with the bypass open

* fast-settle bypass
* vbias sits too high for an NMOS alone at 1.08 V, so the PMOS half of each gate
* carries the settling current. It reaches 3 % in 5.4 ns at ss_cold.
xinv_n fast_b fast vss vss sg13_lv_nmos w=1u l=0.13u $ drives two 24u PMOS gates in well under 1 ns
xinv_p fast_b fast vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives two 24u PMOS gates in well under 1 ns
xswn_p vbias fast gate_p vss sg13_lv_nmos w=4u l=0.13u $ pulls up the first part of the step from 0 V
xswp_p vbias fast_b gate_p vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ under 0.7 kohm at vbias, time constant 1.5 ns or less
xswn_n vbias fast gate_n vss sg13_lv_nmos w=4u l=0.13u $ pulls up the first part of the step from 0 V
xswp_n vbias fast_b gate_n vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ under 0.7 kohm at vbias, time constant 1.5 ns or less

* input pair
* Fingers are placed in pairs that share one drain, which halves the junction load
* on the tank. At l=0.18u the halo implant gives a lower VGS than at l=0.13u for
* the same gm, and that is 40 mV of tail headroom.
xm_p tankp gate_p source_p vss sg13_lv_nmos w=8u l=0.18u ng=2 m=15 $ 30 fingers of 4u at 50 uA, gm 17 mS, gm/Id 11
xm_n tankn gate_n source_n vss sg13_lv_nmos w=8u l=0.18u ng=2 m=15 $ 30 fingers of 4u at 50 uA, gm 17 mS, gm/Id 11

* partial neutralization
* Cross-coupled caps cancel part of the Cgd feedback through the source
* impedance, which would otherwise load each rail with 1.3 mS instead of 0.84 mS.
xcn_p gate_p tankn cap_cmim w=4.5u l=4.5u $ 30 fF, below Cgd so the rail stays lossy at every corner
xcn_n gate_n tankp cap_cmim w=4.5u l=4.5u $ 30 fF, below Cgd so the rail stays lossy at every corner

* degeneration
xrs_p source_p tail vss rsil w=4u l=17.6u $ 33 ohm, 4u wide for 1.5 mA
xrs_n source_n tail vss rsil w=4u l=17.6u $ 33 ohm, 4u wide for 1.5 mA

* tail
* A unit at the tail's 0.24 V carries about 23.5 uA, short of the 25 uA its replica
* carries at 0.3 V, so 128 units are needed for 3.0 mA.
xtail tail nbias vss vss sg13_lv_nmos w=2u l=0.25u ng=1 m=128 $ 3.0 mA at tt with 0.24 V across it

* wire loads
cwire_tankp tankp vss 10f $ wire-load estimate, drains to tank rail
cwire_tankn tankn vss 10f $ wire-load estimate, drains to tank rail
cwire_tail tail vss 5f $ wire-load estimate, common source strap
.ends gm
