* tank-port admittance of the gain stage and of the follower with its stub
* Each port pair is driven differentially about VDD through 1 ohm, so the current of its
* source over the port voltage is the admittance of one side in differential mode.
.include benches/mixer_stub.sp

* gain stage from the 100 ohm differential source, as in the whole circuit
vin sp sn dc 0 ac 0
rsp sp inp 50
rsn sn inn 50
rmid_p sp 0 1
rmid_n sn 0 1
xgm vdd 0 inp inn gm_p gm_n nbias vbias fast gm
vgm_p gm_drive_p 0 dc {vdd} ac 0.5
vgm_n gm_drive_n 0 dc {vdd} ac 0.5 180
rgm_p gm_drive_p gm_p 1
rgm_n gm_drive_n gm_n 1

* follower into the mixer stub
vstubsupply vstub 0 {vdd}
xfollower vdd 0 fol_p fol_n outp outn sbias follower
xstub vstub 0 outp outn mixstub
vfol_p fol_drive_p 0 dc {vdd} ac 0.5
vfol_n fol_drive_n 0 dc {vdd} ac 0.5 180
rfol_p fol_drive_p fol_p 1
rfol_n fol_drive_n fol_n 1
