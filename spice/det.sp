* det: calibration detector, growing or decaying tank after a kick
.subckt det vdd vss outp outn clk deten osc

* A few mV at 6 GHz rectify to a current change of well under 1 %, below any device
* mismatch, so we compare the rectified current with its own value at the start of the
* window. While clk is low a PMOS memory tracks the rectifier's current, and while clk is
* high it holds it, so the integrating node moves only with the change of the envelope
* since the rising edge: down for a growing tank, up for a decaying one. The comparison is
* continuous, and a latch holds it from the falling edge.

* enable and bias
xm_enbn enb deten vss vss sg13_lv_nmos w=0.5u l=0.13u        $ enable complement
xm_enbp enb deten vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_enn en enb vss vss sg13_lv_nmos w=1u l=0.13u              $ buffered enable, feeds the bias resistors
xm_enp en enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xr_nb en nb vss rppd w=0.5u l=90u                             $ about 23 kohm, 30 uA into the diode at tt
xm_nb nb nb vss vss sg13_lv_nmos w=2u l=1u                    $ bias diode
xm_dn_nb nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u           $ holds the mirrors off while disabled
xm_pb pb nb vss vss sg13_lv_nmos w=2u l=1u                    $ same current into the PMOS diode
xm_pd pb pb vdd vdd sg13_lv_pmos w=2u l=1u                    $ PMOS bias diode
xm_up_pb pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ holds the PMOS mirrors off while disabled

* rectifier gate bias, a replica at the pair's current density
xm_rg vg0 pb vdd vdd sg13_lv_pmos w=2u l=1u                  $ the diode's current, about 30 uA at tt
xm_g vg0 vg0 vss vss sg13_lv_nmos w=8u l=0.13u                $ same current density as the pair
xr_gf vg0 vg vss rppd w=0.5u l=40u                            $ about 10 kohm filter
xc_gf vg vss cap_cmim w=6u l=6u                               $ 50 fF filter

* rectifier, AC-coupled and cascoded into the integrating node
xc_ap outp ap cap_cmim w=4u l=4u                              $ 24 fF, passes 85 % onto the gate and loads the output by 4 fF
xc_an outn an cap_cmim w=4u l=4u                              $ matches xc_ap
xr_ap vg ap vss rppd w=0.5u l=100u                            $ 26 kohm gate bias, well above the coupling's 1.1 kohm at 6 GHz
xr_an vg an vss rppd w=0.5u l=100u                            $ matches xr_ap
xm_rp drect ap vss vss sg13_lv_nmos w=4u l=0.13u              $ short channel keeps the gate small against the coupling
xm_rn drect an vss vss sg13_lv_nmos w=4u l=0.13u              $ matches xm_rp
xm_cas integ casb drect vss sg13_lv_nmos w=4u l=0.25u         $ cascode, so the node integrates
xr_cb1 en casb vss rppd w=0.5u l=40u                          $ cascode gate at half the supply
xr_cb2 casb vss vss rppd w=0.5u l=40u                         $ matches xr_cb1

* current memory
xm_c integ mem vdd vdd sg13_lv_pmos w=16u l=4u                $ long channel for a high node impedance, wide for headroom
xc_mem mem vdd cap_cmim w=15u l=15u                           $ 340 fF holds the memory against the switch's charge
xc_int integ vdd cap_cmim w=4u l=4u                           $ 24 fF takes the 12 GHz ripple off the node
xm_azn integ az mem vss sg13_lv_nmos w=0.5u l=0.13u           $ tracking switch
xm_azp integ azb mem vdd sg13_lv_pmos w=0.5u l=0.13u          $ tracking switch
xm_azdn mem azb mem vss sg13_lv_nmos w=0.25u l=0.13u          $ half-size dummy takes back the switch's charge
xm_azdp mem az mem vdd sg13_lv_pmos w=0.25u l=0.13u           $ half-size dummy
xm_azn1 az clk vss vss sg13_lv_nmos w=0.5u l=0.13u           $ az = NOR(clk, enb): tracks while clk is low and enabled
xm_azn2 az enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_azp1 azm clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_azp2 az enb azm vdd sg13_lv_pmos w=1u l=0.13u
xm_azbn azb az vss vss sg13_lv_nmos w=0.5u l=0.13u           $ complement for the PMOS switch
xm_azbp azb az vdd vdd sg13_lv_pmos w=1u l=0.13u

* comparator
* The integrating node's input device is 6 % wider, so the node must fall several mV
* below the memory before it reads growing, and a steady envelope reads decaying.
xm_ct ct nb vss vss sg13_lv_nmos w=1u l=1u                    $ half the diode's current
xm_cm co mem ct vss sg13_lv_nmos w=4u l=4u                    $ small gate, so the pair does not tie the two nodes together
xm_ci cd integ ct vss sg13_lv_nmos w=4.24u l=4u               $ 6 % wider, the threshold
xm_cld cd cd vdd vdd sg13_lv_pmos w=2u l=2u                   $ mirror load
xm_clo co cd vdd vdd sg13_lv_pmos w=2u l=2u                   $ matches xm_cld
xm_s2 grow co vdd vdd sg13_lv_pmos w=2u l=0.5u                $ second stage to the rails
xm_s2l grow nb vss vss sg13_lv_nmos w=0.5u l=1u               $ its load

* latch, transparent while clk is high, so osc holds the comparison from the falling edge
* The comparator needs a few ns to follow the tracking switch, so osc is frozen long before
* the nodes are pulled together again.
xm_ckn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u          $ clock complement
xm_ckp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_tgn grow clk hold vss sg13_lv_nmos w=0.5u l=0.13u         $ input gate
xm_tgp grow clkb hold vdd sg13_lv_pmos w=0.5u l=0.13u
xm_i1n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u        $ storage inverters
xm_i1p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_i2n back holdb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_i2p back holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_fbn back clkb hold vss sg13_lv_nmos w=0.5u l=0.13u        $ feedback gate, closed while clk is low
xm_fbp back clk hold vdd sg13_lv_pmos w=0.5u l=0.13u
xm_rst hold enb vss vss sg13_lv_nmos w=0.5u l=0.13u          $ clears the latch while disabled, so it has one DC state there
xm_on1 osc holdb vss vss sg13_lv_nmos w=1u l=0.13u           $ osc = NOR(holdb, enb): the held decision, 0 while disabled
xm_on2 osc enb vss vss sg13_lv_nmos w=1u l=0.13u
xm_op1 oscm holdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_op2 osc enb oscm vdd sg13_lv_pmos w=2u l=0.13u

.ends det
