resistor divider with a measure that never triggers
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
dc v1 0 1 0.1
meas dc crossing when v(b)=5
.endc
.end
