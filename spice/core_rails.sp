* core_rails: series resistance of the tank rails between the inductor ports and the core
* wire-load estimate of rails, vias and finger wiring until the core is drawn
.subckt core_rails indp indn tankp tankn
r_p indp tankp 0.75
r_n indn tankn 0.75
.ends core_rails
