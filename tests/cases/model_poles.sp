natural frequencies of a small-signal network of seven capacitors with its cut closed
.include build/tests/model/poles/network.cir
vcut sense out 0

* ngspice has no pole-zero analysis with KLU
.options sparse

.control
set num_threads=1
pz v2 0 out 0 cur pol
let rhp_poles = 0
foreach k 1 2 3 4 5 6 7
let rhp_poles = rhp_poles + (real(pole($k)) gt 0)
end
print rhp_poles
.endc
.end
