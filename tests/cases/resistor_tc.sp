plain resistor with the res_xhigh_po body coefficients at tt, which ngspice applies
.options tnom=25
.temp 27
.param tc1=-2.47e-3
.param tc2=2.7e-6
v1 a 0 1
r1 a 0 1e6 tc1={tc1} tc2={tc2}

.control
set num_threads=1
op
let resistance = 1 / -i(v1)
print resistance
.endc
.end
