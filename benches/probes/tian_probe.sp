return ratio at the sense cut by Tian's two injections, with res_xhigh_po made linear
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
.param vdd=2.0
.param load=0
.param cl=100p
.temp 27

xldo vin vout sense vref 0 ldo
vin vin 0 {vdd}
vref vref 0 1.2
iload vout 0 {load}
cload vout 0 {cl}

* the forward side sense sits vi above the return side vout, ii injects into vout
vi sense vout dc 0 ac 1
ii 0 vout dc 0 ac 0

.control
ac dec 20 1 1e9
let tv = -v(vout) / v(sense)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 1e9
let ti = (1 + i(vi)) / (-i(vi))
let ratio = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let ratio_db = db(ratio)
let ratio_deg = cph(ratio) * 180 / pi
meas ac gbw_hz when ratio_db=0 fall=1
meas ac phase_deg find ratio_deg at=gbw_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
