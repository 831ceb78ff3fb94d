resistor divider with an undefined vector
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
op
let z = nothere * 2
print z
.endc
.end
