load pulse of 1% on the block with C_L, with res_xhigh_po made linear
.include benches/probes/linear_resistors.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo.spice
.include cells/ldo_bias.spice
.include cells/ldo_first.spice
.include cells/ldo_second.spice
.include cells/ldo_trec.spice
.include cells/ldo_compensation.spice
.include cells/ldo_pass.spice
.include cells/ldo_divider.spice
* this probe of the loop was not compared with KLU, so it keeps Sparse 1.3
.options sparse
.param vdd=2.0
.param load=1m
.param step=10u
.param cload=0
.temp 27

xldo vin vout vout vref 0 ldo
vin vin 0 {vdd}
vref vref 0 1.2
cload vout 0 {cload}
iload vout 0 pulse({load} {load+step} 5u 0.1u 0.1u 20u 100u)

.control
tran 0.02u 60u 0 0.05u
meas tran early pp v(vout) from=15u to=25u
meas tran late pp v(vout) from=50u to=60u
.endc
.end
