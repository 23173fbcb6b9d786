* bias: reference mirror, filtered gate lines, power-down and fast-settle one-shot
.subckt bias vdd vss iref en nbias vbias dbias sbias fast

* enable buffers
xbuf_en en_buf en vdd vss sg13g2_buf_2                        $ drives the ramp resistor and two mirror switches
xinv_en enb en vdd vss sg13g2_inv_2                           $ drives eleven pull-down gates

* reference
* The reference diode is never switched off, because the bench current keeps flowing into iref.
xm_ref iref iref vss vss sg13_lv_nmos w=2u l=4u m=2           $ long channel holds the ratio while pmir follows the supply
xm_mir pmir iref vss vss sg13_lv_nmos w=2u l=4u m=2           $ 50 uA into the PMOS diode
xm_mir_sw pgate en_buf pmir vss sg13_lv_nmos w=4u l=0.13u     $ few mV drop at 1.08 V

* PMOS mirror
xm_pdio pgate pgate vdd vdd sg13_lv_pmos w=5u l=0.25u m=2     $ 25 uA a unit, short channel keeps pgate settling near 1 ns
xm_pup pgate en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u         $ minimum, only holds the mirror off
xm_pn ndio pgate vdd vdd sg13_lv_pmos w=5.6u l=0.25u m=3      $ 25 uA a unit in a consumer with its drain at 0.3 V
xm_ps sdio pgate vdd vdd sg13_lv_pmos w=5.6u l=0.25u m=3      $ 25 uA a unit in a consumer with its drain at 0.3 V
xm_pd ddio pgate vdd vdd sg13_lv_pmos w=5.2u l=0.25u m=3      $ 25 uA a unit in a consumer with its drain at 0.3 V
xm_pv vdio pgate vdd vdd sg13_lv_pmos w=5u l=0.25u m=4        $ 50 uA for each pair finger replica

* line replicas
xm_rn ndio ndio vss vss sg13_lv_nmos w=2u l=0.25u m=3         $ three gm tail units, enough current to slew the line in the pulse
xm_rs sdio sdio vss vss sg13_lv_nmos w=2u l=0.25u m=3         $ three follower sink units
xm_rd ddio ddio vss vss sg13_lv_nmos w=4u l=0.5u m=3          $ three DAC units
xm_rv vdio vdio vmid vss sg13_lv_nmos w=4u l=0.13u m=2        $ two fingers at 50 uA each, l=0.13u gives 40 mV more than the pair's l=0.18u for tail headroom
xm_rh vmid vdio vss vss sg13_lv_nmos w=1u l=0.8u m=2          $ triode, leaves 0.25 V of tail headroom at tt

* line filters
xr_fn ndio nbias vss rppd w=0.5u l=770u                       $ 400 kohm, about 280 ns with the gm tail gates
xr_fs sdio sbias vss rppd w=0.5u l=770u                       $ 400 kohm, about 360 ns with the sink gates
xr_fd ddio dbias vss rppd w=0.5u l=770u                       $ 400 kohm, about 440 ns with the DAC gates
xr_fv vdio vbias vss rppd w=0.5u l=770u                       $ 400 kohm
xc_fv vss vbias vss vss sg13_lv_nmos w=5u l=4u                $ brings vbias to about 250 ns and dilutes the release charge

* fast-settle bypass
* The NMOS and PMOS widths are balanced so that the charge released at the end of the pulse
* stays under 0.7 % of the line at every corner. The PMOS wells sit on the replica nodes to avoid body effect.
xm_bn_n ndio fast nbias vss sg13_lv_nmos w=15u l=0.13u        $ release charge balance
xm_bn_p ndio fastb nbias ndio sg13_lv_pmos w=24u l=0.13u      $ carries the bypass at the slow corner
xm_bs_n sdio fast sbias vss sg13_lv_nmos w=15u l=0.13u        $ release charge balance
xm_bs_p sdio fastb sbias sdio sg13_lv_pmos w=24u l=0.13u      $ carries the bypass at the slow corner
xm_bd_n ddio fast dbias vss sg13_lv_nmos w=14u l=0.13u        $ release charge balance, lower line voltage
xm_bd_p ddio fastb dbias ddio sg13_lv_pmos w=24u l=0.13u      $ carries the bypass at the slow corner
xm_bv_p vdio fastb vbias vdio sg13_lv_pmos w=16u l=0.13u      $ an NMOS would be off with vbias near 0.8 V
xm_bv_dummy vbias fast vbias vdio sg13_lv_pmos w=8u l=0.13u   $ half width, takes back the channel charge of xm_bv_p

* power-down pull-downs
xm_dn_nd ndio enb vss vss sg13_lv_nmos w=1u l=0.13u           $ minimum, discharges in about 1 ns
xm_dn_nl nbias enb vss vss sg13_lv_nmos w=1u l=0.13u          $ minimum, discharges in about 1 ns
xm_dn_sd sdio enb vss vss sg13_lv_nmos w=1u l=0.13u           $ minimum, discharges in about 1 ns
xm_dn_sl sbias enb vss vss sg13_lv_nmos w=1u l=0.13u          $ minimum, discharges in about 1 ns
xm_dn_dd ddio enb vss vss sg13_lv_nmos w=1u l=0.13u           $ minimum, discharges in about 1 ns
xm_dn_dl dbias enb vss vss sg13_lv_nmos w=1u l=0.13u          $ minimum, discharges in about 1 ns
xm_dn_vd vdio enb vss vss sg13_lv_nmos w=1u l=0.13u           $ minimum, discharges in about 1 ns
xm_dn_vm vmid enb vss vss sg13_lv_nmos w=1u l=0.13u           $ minimum, discharges in about 1 ns
xm_dn_vl vbias enb vss vss sg13_lv_nmos w=1u l=0.13u          $ minimum, discharges in about 1 ns

* one-shot
xr_os en_buf ramp vss rppd w=0.5u l=185u                      $ 96 kohm, with xc_os gives 18 ns at tt
xc_os vdd ramp vdd vdd sg13_lv_pmos w=10u l=2u                $ stays inverted over the ramp, so its capacitance is flat
xm_os_rst ramp enb vss vss sg13_lv_nmos w=1u l=0.13u          $ empties xc_os in under 1 ns, faster than the lines
xinv_ramp rampb ramp vdd vss sg13g2_inv_1                     $ minimum load on the ramp
xnand_os pulseb en_buf rampb vdd vss sg13g2_nand2_2           $ drives the two output inverters
xinv_fast fast pulseb vdd vss sg13g2_inv_8                    $ 44 um of switch gates here plus the gm bypass
xinv_fastb fastb fast vdd vss sg13g2_inv_8                    $ 96 um of PMOS switch gates

.ends bias
