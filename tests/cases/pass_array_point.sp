ldo_pass array at one gate and drain voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo_pass.spice
.temp 27
.param vsg=1.7
.param vsd=0.2

xdut vout gate vin vss ldo_pass
vsupply vin 0 3.0
vground vss 0 0
vgate vin gate {vsg}
vdrain vin vout {vsd}

.control
op
let array_a = -i(vdrain)
print array_a
.endc
.end
