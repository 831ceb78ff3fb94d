operating point of one nfet_g5v0d10v5 at VGS = 1.0 V, VDS = 0.9 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vd d 0 0.9
vg g 0 1.0
.control
op
let id_ua = -i(vd) * 1e6
let gm_us = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e6
let vth_v = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
print id_ua gm_us vth_v
.endc
.end
