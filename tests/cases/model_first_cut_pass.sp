pass device finger of the first cut, small-signal parameters at three loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* One 20 um finger of the 150 at VIN = 2.0 V and VOUT = 1.8 V. The finger
* currents are the divider's 3 uA, 1.003 mA and 20.003 mA over 150 fingers,
* and its diffusion areas are those that extraction reports for ldo_pass.
vin vin 0 2.0
vgate vin gate 0.5
vdrain vin drain 0.2
xmp drain gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=2.9 pd=20.29 as=2.9 ps=20.29

.control
set num_threads=1
dc vgate 0 2.0 0.001
let current = -i(vdrain)
meas dc vsg_0 when current=20e-9
meas dc vsg_1 when current=6.687e-6
meas dc vsg_20 when current=133.35e-6

* each op starts a new plot, so the gate voltages are kept as variables
set gate_0 = $&vsg_0
set gate_1 = $&vsg_1
set gate_20 = $&vsg_20

alter vgate dc = $gate_0
op
let gm_0 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_0 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_0 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cdd_0 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cdd]
let cbd_0 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
let id_0 = -i(vdrain)
print id_0 gm_0 gds_0 cgg_0 cdd_0 cbd_0

alter vgate dc = $gate_1
op
let gm_1 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_1 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_1 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cdd_1 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cdd]
let cbd_1 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
let id_1 = -i(vdrain)
print id_1 gm_1 gds_1 cgg_1 cdd_1 cbd_1

alter vgate dc = $gate_20
op
let gm_20 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_20 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_20 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cdd_20 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cdd]
let cbd_20 = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
let id_20 = -i(vdrain)
print id_20 gm_20 gds_20 cgg_20 cdd_20 cbd_20
.endc
.end
