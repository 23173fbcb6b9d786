* bias: reference mirror, filtered gate lines, power-down and fast-settle one-shot
.subckt bias vdd vss iref en nbias vbias dbias sbias fast

* enable buffers
xbuf_en en_buf en vdd vss sg13g2_buf_2                        $ drives the ramp resistor and two mirror switches
xinv_en enb en vdd vss sg13g2_inv_2                           $ drives ten pull-down gates and the vdio replica switch

* reference
* The reference diode is never switched off, because the bench current keeps flowing into iref.
xm_ref iref iref vss vss sg13_lv_nmos w=2u l=4u m=2           $ long channel holds the ratio while pmir follows the supply
xm_mir pmir iref vss vss sg13_lv_nmos w=2u l=4u m=4           $ 100 uA into the PMOS diode, which also carries the boost leg's gates
xm_mir_sw pgate en_buf pmir vss sg13_lv_nmos w=8u l=0.13u ng=2 $ few mV drop at 1.08 V

* PMOS mirror
xm_pdio pgate pgate vdd vdd sg13_lv_pmos w=5u l=0.25u m=4     $ 25 uA a unit, settles pgate to 1 % in 7 ns with the boost leg's gates
xm_pup pgate en_buf vdd vdd sg13_lv_pmos w=1u l=0.13u         $ minimum, only holds the mirror off
xm_pn ndio pgate vdd vdd sg13_lv_pmos w=5.6u l=0.25u m=3      $ 25 uA a unit in a consumer with its drain at 0.3 V
xm_ps sdio pgate vdd vdd sg13_lv_pmos w=5.6u l=0.25u m=3      $ 25 uA a unit in a consumer with its drain at 0.3 V
xm_pd ddio pgate vdd vdd sg13_lv_pmos w=5.2u l=0.25u m=3      $ 25 uA a unit in a consumer with its drain at 0.3 V
xm_pv pv pgate vdd vdd sg13_lv_pmos w=5u l=0.25u m=4          $ 50 uA for each pair finger replica
xm_pv_sw vdio enb pv vdd sg13_lv_pmos w=12u l=0.13u ng=2      $ same drop per unit as xm_pvb_sw, so both legs see the same drain voltage

* line replicas
xm_rn ndio ndio vss vss sg13_lv_nmos w=2u l=0.25u m=3         $ three gm tail units, enough current to slew the line in the pulse
xm_rs sdio sdio vss vss sg13_lv_nmos w=2u l=0.25u m=3         $ three follower sink units
xm_rd ddio ddio vss vss sg13_lv_nmos w=4u l=0.5u m=3          $ three DAC units
xm_rv vdio vdio vmid vss sg13_lv_nmos w=4u l=0.13u m=2        $ two fingers at 50 uA each, l=0.13u gives 40 mV more than the pair's l=0.18u for tail headroom
xm_rh vmid vdio vss vss sg13_lv_nmos w=1u l=0.8u m=2          $ triode, leaves 0.25 V of tail headroom at tt

* line filters
xr_fn ndio nbias vss rppd w=0.5u l=770u                       $ 400 kohm, about 280 ns with the gm tail gates
* The sink line is filtered lightly too. A large code step moves the tank's DC by the
* inductor's resistance, and the follower sinks' drains kick sbias.
xr_fs sdio sbias vss rppd w=0.5u l=38u                        $ about 20 kohm, about 20 ns with the sink gates
* The DAC line is filtered lightly. Every code step kicks dbias through the mirror units'
* drain overlap, and the tail must be back within 0.3 % before the next calibration trial.
xr_fd ddio dbias vss rppd w=1u l=19u                          $ about 5 kohm, recovers with about 10 ns
xr_fv vdio vbias vss rppd w=0.5u l=770u                       $ 400 kohm
xc_fv vss vbias vss vss sg13_lv_nmos w=5u l=4u                $ brings vbias to about 250 ns and dilutes the release charge
xc_fvm vbias vss cap_cmim w=32u l=32u                         $ 1.5 pF, keeps the release glitch on vbias under 3 %; a MOS cap this size leaks mV across xr_fv

* fast-settle bypass
* The NMOS and PMOS widths are balanced so that the charge released at the end of the pulse
* stays under 0.7 % of the line at every corner. The PMOS wells sit on the replica nodes to avoid body effect.
xm_bn_n ndio fast nbias vss sg13_lv_nmos w=15u l=0.13u        $ release charge balance
xm_bn_p ndio fastb nbias ndio sg13_lv_pmos w=24u l=0.13u      $ carries the bypass at the slow corner
xm_bs_n sdio fast sbias vss sg13_lv_nmos w=15u l=0.13u        $ release charge balance
xm_bs_p sdio fastb sbias sdio sg13_lv_pmos w=24u l=0.13u      $ carries the bypass at the slow corner
xm_bd_n ddio fast dbias vss sg13_lv_nmos w=14u l=0.13u        $ release charge balance, lower line voltage
xm_bd_p ddio fastb dbias ddio sg13_lv_pmos w=24u l=0.13u      $ carries the bypass at the slow corner
xm_bv_p vdio fastb vbias vdio sg13_lv_pmos w=72u l=0.13u ng=12 $ carries the boost current into the gm coupling caps, 70 ohm or less near 0.8 V
xm_bv_n vdio fast vbias vss sg13_lv_nmos w=16u l=0.13u ng=3   $ conducts below 0.5 V, where xm_bv_p is off at ss_cold
xm_bv_dummy vbias fast vbias vdio sg13_lv_pmos w=72u l=0.13u ng=12 $ takes back the vbias-side channel charge of xm_bv_p and of both gm bypass PMOS

* vbias boost
* The source holds the input pins at 0 V, so the pulse must charge both 1.9 pF coupling caps
* to vbias, about 3 pC. A 16-times copy of the vdio replica runs only in the pulse. Its NMOS
* stack is switched at the gate, so nothing sits in series with the diode, and its PMOS leg's
* switch drops the same voltage per unit as xm_pv_sw, so the current density and vdio match.
xm_pvb pvb pgate vdd vdd sg13_lv_pmos w=5u l=0.25u m=64       $ 1.6 mA, sixteen times xm_pv, settles the gm gates to 1 % in 12 ns at ss_hot
xm_pvb_sw vdio fastb pvb vdd sg13_lv_pmos w=192u l=0.13u ng=32 $ sixteen times xm_pv_sw
xm_rvb vdio gnb vmidb vss sg13_lv_nmos w=4u l=0.13u m=32      $ sixteen times xm_rv
xm_rhb vmidb gnb vss vss sg13_lv_nmos w=1u l=0.8u m=32        $ sixteen times xm_rh
xm_gnb_p gnb fastb vdio vdio sg13_lv_pmos w=2u l=0.13u        $ no DC current, only the stack's gate charge
xm_gnb_dn gnb fastb vss vss sg13_lv_nmos w=1u l=0.13u         $ minimum, holds the stack off outside the pulse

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
xinv_fast fast pulseb vdd vss sg13g2_inv_8                    $ 132 um of switch gates here plus the gm bypass
xinv_fastb fastb fast vdd vss sg13g2_inv_16                   $ 338 um of PMOS switch gates, rises in 0.25 ns

* wire loads
cwire_vdio vdio vss 10f                                       $ wire-load estimate, replica, boost stack and bypass
cwire_pvb pvb vss 15f                                         $ wire-load estimate, boost PMOS drains to their switch
cwire_gnb gnb vss 5f                                          $ wire-load estimate, boost stack gates

.ends bias
