return ratio at the sense cut of a small-signal network, by Tian's two injections
.include build/tests/model/tian/network.cir

* the forward side sense sits vi above the return side out, and ii injects
* into out
vi sense out dc 0 ac 1
ii 0 out dc 0 ac 0

.control
set num_threads=1
ac dec 50 1e-2 1e10
let tv = -v(out) / v(sense)

alter vi ac = 0
alter ii ac = 1
ac dec 50 1e-2 1e10
let ti = (1 + i(vi)) / (-i(vi))
let ratio = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let ratio_db = db(ratio)
let ratio_deg = cph(ratio) * 180 / pi
meas ac gbw_hz when ratio_db=0 fall=1
meas ac phase_deg find ratio_deg at=gbw_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
