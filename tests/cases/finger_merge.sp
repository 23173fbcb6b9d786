Fingers against their merged device
.lib MODELS/cornerMOSlv.lib mos_tt
.include NETLIST
vdd vdd 0 1.2
rload vdd d 10k
vg g 0 0.7
vb b 0 0
xdut d g b core
iac d 0 dc 0 ac 1
.control
set num_threads=1
op
print v(d)
ac lin 3 1g 6g
wrdata OUT_FILE v(d)
.endc
.end
