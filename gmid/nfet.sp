nfet_g5v0d10v5 gm/ID sweep, W = 10 um, VDS = 0.9 V, VSB = 0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param length=0.5
.temp 27

vdrain d 0 0.9
vgate g 0 0
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l={length}

.control
set num_threads=1
save v(g) i(vdrain) @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
dc vgate 0 3.0 0.01

let id = -i(vdrain)
let gm = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vgs = v(g)
let id_w = id / 10
let gm_id = gm / id
let gm_gds = gm / @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ft = gm / (2 * pi * @m.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg])
let cgg_w = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg] / 10
let vdsat = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

set wr_singlescale
set wr_vecnames
wrdata sweep.dat vgs id_w gm_id gm_gds ft cgg_w vdsat
.endc
.end
