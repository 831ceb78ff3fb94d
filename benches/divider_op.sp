ldo_divider operating point with sense at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo_divider.spice

xdut sense fb vss ldo_divider
vsense sense 0 1.8
vground vss 0 0

.control
set num_threads=1
op
let divider_ua = -1e6 * i(vsense)
let fb_v = v(fb)
print divider_ua fb_v
.endc
.end
