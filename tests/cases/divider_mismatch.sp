divider of the sizes, 100 copies with their own mismatch draws
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include cells/ldo_divider.spice
.temp 27

.subckt ten sense f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 vss
xd0 sense f0 vss ldo_divider
xd1 sense f1 vss ldo_divider
xd2 sense f2 vss ldo_divider
xd3 sense f3 vss ldo_divider
xd4 sense f4 vss ldo_divider
xd5 sense f5 vss ldo_divider
xd6 sense f6 vss ldo_divider
xd7 sense f7 vss ldo_divider
xd8 sense f8 vss ldo_divider
xd9 sense f9 vss ldo_divider
.ends ten

xt0 sense f00 f01 f02 f03 f04 f05 f06 f07 f08 f09 0 ten
xt1 sense f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 0 ten
xt2 sense f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 0 ten
xt3 sense f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 0 ten
xt4 sense f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 0 ten
xt5 sense f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 0 ten
xt6 sense f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 0 ten
xt7 sense f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 0 ten
xt8 sense f80 f81 f82 f83 f84 f85 f86 f87 f88 f89 0 ten
xt9 sense f90 f91 f92 f93 f94 f95 f96 f97 f98 f99 0 ten
vsense sense 0 1.8

.control
setseed 1
op
let fb = vector(100)
let sample = 0
foreach tens 0 1 2 3 4 5 6 7 8 9
    foreach units 0 1 2 3 4 5 6 7 8 9
        let fb[sample] = v(f$tens$units)
        let sample = sample + 1
    end
end

* the loop holds fb at vref, so vout moves by 1.8 V / fb times fb's spread
let sigma_vout_mv = 1e3 * 1.8 / mean(fb) * sqrt(mean((fb - mean(fb)) ^ 2))
let spread_mv = 1e3 * (vecmax(fb) - vecmin(fb))
print sigma_vout_mv spread_mv
.endc
.end
