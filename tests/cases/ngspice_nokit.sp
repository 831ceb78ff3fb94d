deck that asks the kit for a section it does not have
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice nokit
v1 a 0 1
r1 a 0 1k
.control
op
.endc
.end
