* core_rails: written by layout/core.py from the drawn rails and vias
* series resistance and inductance per side between the inductor port and the core's devices.
* The resistance is the kit's parasitic wire resistor Rparasitic, which carries the metal's
* temperature coefficient (TC1 0.00353 /K from 27 C) and the process factor res_rpara.
* The inductance is the rail's partial inductance less its coupling to the other rail,
* weighted by where the loads hang (layout/rails.py, Ledger.pair_inductance).
.subckt core_rails indp indn tankp tankn
xr_p indp railp Rparasitic r=0.2427  $ tankp rail, its vias and the straps to the devices
l_p railp tankp 14.722p  $ tankp rail, 89.3 um of TopMetal2 18.22 um wide
xr_n indn railn Rparasitic r=0.2427  $ tankn rail, its vias and the straps to the devices
l_n railn tankn 14.735p  $ tankn rail, 89.3 um of TopMetal2 18.22 um wide
.ends core_rails
