the pass gate node as its compensation capacitance, driven by a current
.temp 27
.param capacitance=19.5e-12
.param current=2.5e-6

cnode gate 0 {capacitance}
rhold gate 0 1e12
igate gate 0 pwl(0 0 1n {current})
.ic v(gate)=1

.control
set num_threads=1
tran 1n 200n 0 1n uic
meas tran early find v(gate) at=50n
meas tran late find v(gate) at=150n
let slope_v_per_us = (late - early) / 100e-9 * 1e-6
print slope_v_per_us
.endc
.end
