pfet_g5v0d10v5 gm/ID at VSG = 0.86 V, W = 10 um, L = 0.5 um, VSD = 0.9 V, VBS = 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* gm comes from the drain current, not from the model's gm as in the table.
* The default reltol of 1e-3 leaves the currents about 0.05% short of
* converged, which puts 0.8% into their difference.
.options reltol=1e-6

vdrain d 0 -0.9
vgate g 0 -0.86
xm d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

.control
dc vgate -0.858 -0.862 -0.002
let id = i(vdrain)
let id_w = id[1] / 10
let gm_id = (id[2] - id[0]) / 0.004 / id[1]
print id_w
print gm_id
.endc
.end
