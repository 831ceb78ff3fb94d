pass device, pfet_g5v0d10v5, small-signal parameters of one finger at three loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param width=20
.param length=0.5
.param fingers=144
.param vin=2.0
.param vsd=0.2
.param rest=3e-6
.param light=1e-3
.param full=20e-3
.param drain_area={0.145*width}
.param drain_perimeter={width+0.29}
.csparam rest_a={rest/fingers}
.csparam light_a={(light+rest)/fingers}
.csparam full_a={(full+rest)/fingers}

* the finger currents are the divider's, and the divider's added to each load
vin vin 0 {vin}
vgate vin gate 0.5
vdrain vin drain {vsd}
xmp drain gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} ad={drain_area} pd={drain_perimeter} as={drain_area} ps={drain_perimeter}

.control
set num_threads=1
dc vgate 0 2.0 0.001
let current = -i(vdrain)
meas dc vsg_rest when current=$&rest_a
meas dc vsg_light when current=$&light_a
meas dc vsg_full when current=$&full_a

* each op starts a new plot, so the gate voltages are kept as variables
set gate_rest = $&vsg_rest
set gate_light = $&vsg_light
set gate_full = $&vsg_full

alter vgate dc = $gate_rest
op
let gm_rest = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_rest = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_rest = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cdd_rest = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
print gm_rest gds_rest cgg_rest cdd_rest

alter vgate dc = $gate_light
op
let gm_light = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_light = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_light = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cdd_light = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
print gm_light gds_light cgg_light cdd_light

alter vgate dc = $gate_full
op
let gm_full = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds_full = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let cgg_full = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cdd_full = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cdd] + @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
print gm_full gds_full cgg_full cdd_full
.endc
.end
