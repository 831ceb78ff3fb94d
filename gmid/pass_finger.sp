pass device finger, pfet_g5v0d10v5, drive and leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param length=0.5
.param width=20
.param vsg_drive=1.7
.param vsd_drive=0.2
.param vsd_low=0.2
.param vsd_high=1.2
.param leak=26n
.csparam vsd_low={vsd_low}
.csparam vsd_high={vsd_high}
.csparam leak={leak}

* source and body at vin, gate and drain set from the source, so the device
* current returns through vdrain
vin vin 0 2.0
vgate vin gate {vsg_drive}
vdrain vin drain {vsd_drive}
xmp drain gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length}

.control
set num_threads=1

op
let drive_a = -i(vdrain)
print drive_a

alter vdrain dc = $&vsd_low
dc vgate 0 1.5 0.002
let current = -i(vdrain)
meas dc vsg_low_v when current=$&leak

alter vdrain dc = $&vsd_high
dc vgate 0 1.5 0.002
let current = -i(vdrain)
meas dc vsg_high_v when current=$&leak
.endc
.end
