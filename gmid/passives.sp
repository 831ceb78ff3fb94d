passive elements of the block, values at one corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param side=20

* two lengths of each resistor body separate the per-length value from the heads
vx1 x1 0 0.1
xr1 x1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
vx2 x2 0 0.1
xr2 x2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=200
vw1 w1 0 0.1
xw1 w1 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=100
vw2 w2 0 0.1
xw2 w2 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=200
vh1 h1 0 0.1
xh1 h1 0 0 sky130_fd_pr__res_high_po_0p35 l=20
vh2 h2 0 0.1
xh2 h2 0 0 sky130_fd_pr__res_high_po_0p35 l=40

* mim unit and the end capacitance of a 0.35 um body, from the ac current at 1 kHz
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
ve e 0 dc 0 ac 1
xe e 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1000

.control
set num_threads=1
op
let xhigh_0p35_1 = 0.1 / -i(vx1)
let xhigh_0p35_2 = 0.1 / -i(vx2)
let xhigh_1p41_1 = 0.1 / -i(vw1)
let xhigh_1p41_2 = 0.1 / -i(vw2)
let high_0p35_1 = 0.1 / -i(vh1)
let high_0p35_2 = 0.1 / -i(vh2)
print xhigh_0p35_1 xhigh_0p35_2 xhigh_1p41_1 xhigh_1p41_2 high_0p35_1 high_0p35_2
ac lin 1 1e3 1e3
let mim_unit_f = -imag(i(vc)) / (2 * pi * 1e3)
let resistor_end_f = (-imag(i(ve)) / (2 * pi * 1e3))
print mim_unit_f resistor_end_f
.endc
.end
