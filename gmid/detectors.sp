transient enhancement detectors and their replicas at one corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vin=2.0
.param vout=1.8
.param p_w=1.5
.param p_l=2
.param p_m=8
.param n_w=2
.param n_l=1
.param n_m=10
.param mirror_w=3
.param mirror_l=0.5
.param unit_current=0.33e-6
.param p_shift=0.211
.param n_shift=0.242
.param swing=0.15
.csparam unit_a={unit_current}
.csparam p_shift_v={p_shift}
.csparam n_shift_v={n_shift}
.csparam swing_v={swing}

vsupply vin 0 {vin}

* MUR and MNR as in the bias cell: each carries the unit current, its drain
* one shift from its gate toward cut-off
vpreplica vin pgr 0
bpreplica pdr 0 v = v(pgr) + p_shift
vpsense pdr pdrs 0
xpr pdrs pgr vin vin sky130_fd_pr__pfet_g5v0d10v5 w={p_w} l={p_l}
vnreplica ngr 0 0
bnreplica ndr 0 v = v(ngr) - n_shift
vnsense ndr ndrs 0
xnr ndrs ngr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={n_w} l={n_l}

* MU1 into MU2's diode and MO1 from vout, with their gates at the replicas'
* drains plus the coupled swing
vpgate vin pg 0
xp u pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w={p_w} l={p_l} m={p_m}
vpdrain u ud 0
xmu2 ud ud 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={mirror_w} l={mirror_l}
vngate ng 0 0
vndrain out nd 0
voutput out 0 {vout}
xn nd ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={n_w} l={n_l} m={n_m}

.control
set num_threads=1

* each analysis starts a new plot, so the gate voltages are kept as variables
dc vpreplica 0 1.6 0.0005
let p_current = -i(vpsense)
meas dc p_replica_vsg when p_current=$&unit_a
let p_rest_vsg = p_replica_vsg - p_shift_v
let p_swing_vsg = p_rest_vsg + swing_v
print p_rest_vsg p_swing_vsg
set p_rest = $&p_rest_vsg
set p_swing = $&p_swing_vsg

dc vnreplica 0 1.6 0.0005
let n_current = i(vnsense)
meas dc n_replica_vgs when n_current=$&unit_a
let n_rest_vgs = n_replica_vgs - n_shift_v
let n_swing_vgs = n_rest_vgs + swing_v
print n_rest_vgs n_swing_vgs
set n_rest = $&n_rest_vgs
set n_swing = $&n_swing_vgs

alter vpgate dc = $p_rest
alter vngate dc = $n_rest
op
let mu1_rest = i(vpdrain)
let mo1_rest = i(vndrain)
print mu1_rest mo1_rest
alter vpgate dc = $p_swing
alter vngate dc = $n_swing
op
let mu1_swing = i(vpdrain)
let mo1_swing = i(vndrain)
print mu1_swing mo1_swing
.endc
.end
