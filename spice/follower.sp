* follower: tank buffers into the mixer
.subckt follower vdd vss tankp tankn outp outn sbias

* source followers
* At l=0.18u the halo implant lowers VGS by about 40 mV against l=0.13u, which
* lifts the outputs at ss_cold for the same gate load on the tank.
xsf_p vdd tankp outp vss sg13_lv_nmos w=48u l=0.18u ng=12 $ 1/gm 67 ohm at 2 mA, 47 fF on the rail
xsf_n vdd tankn outn vss sg13_lv_nmos w=48u l=0.18u ng=12 $ 1/gm 67 ohm at 2 mA, 47 fF on the rail

* sinks
xsink_p outp sbias vss vss sg13_lv_nmos w=2u l=0.25u ng=1 m=72 $ 2.0 mA at tt, vdsat 0.15 to 0.19 V
xsink_n outn sbias vss vss sg13_lv_nmos w=2u l=0.25u ng=1 m=72 $ 2.0 mA at tt, vdsat 0.15 to 0.19 V

* wire loads
cwire_tankp tankp vss 5f $ wire-load estimate, tank rail tap
cwire_tankn tankn vss 5f $ wire-load estimate, tank rail tap
cwire_outp outp vss 20f $ wire-load estimate, route to the mixer
cwire_outn outn vss 20f $ wire-load estimate, route to the mixer
.ends follower
