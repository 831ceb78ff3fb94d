bias block alone with two mirror outputs held at the same voltage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo_bias.spice
.temp 27

xbias vin 0 tail bn vbp vcn vn vnc vp ldo_bias
vin vin 0 2.0
vtail tail 0 1.0
vbn bn 0 1.0

.control
op
let tail_ua = i(vtail) * 1e6
let bn_ua = i(vbn) * 1e6
let ratio = tail_ua / bn_ua
print tail_ua bn_ua ratio
.endc
.end
