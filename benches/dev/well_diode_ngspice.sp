* varactor wells on the ngspice library, whose tt section loads the well diode
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt

* vtune and the four wells, one a varactor group
vt vtune 0 0.69 ac 1
dwap 0 vtune sky130_fd_pr__model__parasitic__diode_ps2nw area=186.1 pj=54.6
dwan 0 vtune sky130_fd_pr__model__parasitic__diode_ps2nw area=186.1 pj=54.6
dwbp 0 vtune sky130_fd_pr__model__parasitic__diode_ps2nw area=219.3 pj=61.6
dwbn 0 vtune sky130_fd_pr__model__parasitic__diode_ps2nw area=219.3 pj=61.6

.control
set num_threads=1
op
let leak = -i(vt)
print leak
ac lin 1 10meg 10meg
let cwell = -imag(i(vt))/(2*pi*10e6)
print cwell
.endc
.end
