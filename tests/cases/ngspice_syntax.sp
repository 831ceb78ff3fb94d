deck with a resistor whose value has an unclosed brace
v1 a 0 1
r1 a 0 {1k
.control
op
print v(a)
.endc
.end
