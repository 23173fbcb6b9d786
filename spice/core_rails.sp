* core_rails: written by layout/core.py from the drawn rails and vias
* series resistance per side between the inductor port and the core's devices
.subckt core_rails indp indn tankp tankn
r_p indp tankp 0.2312  $ tankp rail, its vias and the straps to the devices
r_n indn tankn 0.2312  $ tankn rail, its vias and the straps to the devices
.ends core_rails
