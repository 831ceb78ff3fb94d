ldo_pass load step, extracted pass device with an ideal gate drive
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/ldo_pass.spice

.param vdd=2.0 vgate=0.5 iload=20m
xdut vout gate vin vss ldo_pass
vsupply vin 0 {vdd}
vground vss 0 0
vdrive gate 0 {vgate}
cload vout 0 100p
iload vout 0 pwl(0 0 2u 0 3u {iload})
* KLU factorises the extracted well and strap network about twice as fast as
* the default solver, with the same figures to seven digits.
.options klu
.tran 10n 15u

.control
set num_threads=1
run
meas tran vout_light_v find v(vout) at=1.9u
meas tran vout_full_v find v(vout) at=15u
meas tran vout_min_v min v(vout) from=2u to=15u
let drop_mv = 1000 * (vout_light_v - vout_full_v)
print drop_mv
.endc
.end
