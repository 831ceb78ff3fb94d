* res_xhigh_po as linear resistors of their tt, 27 C value, for probes only.
* Included before the kit, whose own definitions ngspice then ignores.
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
r1 r0 r1 {7380*l}
.ends
.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
r1 r0 r1 {1477*l}
.ends
