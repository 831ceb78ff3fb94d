MU1 into MU2's diode and MO1 from vout, each at one gate voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vin=2.0
.param vout=1.8
.param vsg=1.0
.param vgs=0.6

vsupply vin 0 {vin}
vgate vin pg {vsg}
xmu1 u pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2 m=8
vmu1 u ud 0
xmu2 ud ud 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
vout out 0 {vout}
vmo1 out nd 0
vngate ng 0 {vgs}
xmo1 nd ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=10

.control
set num_threads=1
op
let mu1_a = i(vmu1)
let mo1_a = i(vmo1)
print mu1_a mo1_a
.endc
.end
