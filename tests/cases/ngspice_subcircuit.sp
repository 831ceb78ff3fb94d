resistor divider with a missing subcircuit
v1 a 0 1
r1 a b 1k
x2 b 0 nothere

.control
op
.endc
.end
