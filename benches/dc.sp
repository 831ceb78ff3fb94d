ldo dc bench: quiescent current, output voltage over load and supply, resting currents
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo.spice
.include cells/ldo_bias.spice
.include cells/ldo_first.spice
.include cells/ldo_second.spice
.include cells/ldo_trec.spice
.include cells/ldo_compensation.spice
.include cells/ldo_pass.spice
.include cells/ldo_divider.spice
.param vdd=2.0

xldo vin vout vout vref vss ldo
vvss vss 0 0
vref vref 0 1.2

* The block powers up in a transient and every figure is read where it has
* settled. A dc sweep or a bare operating point of this loop falls into false
* solutions at some corners and samples, because the res_xhigh_po model turns
* negative some hundred volts across a resistor. A transient with a short
* step stays on the physical solution and also proves the start-up.
vin vin 0 pwl(0 0 10u {vdd} 360u {vdd} 400u 3.0)
iload vout 0 pwl(0 0 120u 0 140u 1m 180u 1m 200u 5m 240u 5m 260u 20m)

.save v(vout) v(vin) i(vin) v(xldo.gate) v(xldo.fb)
.save v(xldo.xbias.xrb.x0.t1) v(xldo.xbias.xrb.x0.t2)
.save v(xldo.xbias.xrn.x0.t1) v(xldo.xbias.xrn.x0.t2)
.save v(xldo.xbias.xrc.x0.t1) v(xldo.xbias.xrc.x0.t2)
.save v(xldo.xbias.xrbp.x0.t1) v(xldo.xbias.xrbp.x0.t2)
.save v(xldo.xbias.xrp.x0.t1) v(xldo.xbias.xrp.x0.t2)
.save v(xldo.xfirst.xrbn.x0.t1) v(xldo.xfirst.xrbn.x0.t2)
.save v(xldo.xsecond.xrqfg.x0.t1) v(xldo.xsecond.xrqfg.x0.t2)
.save v(xldo.xtrec.xrqfgo.x0.t1) v(xldo.xtrec.xrqfgo.x0.t2)
.save v(xldo.xtrec.xrqfgu.x0.t1) v(xldo.xtrec.xrqfgu.x0.t2)
.save v(xldo.xtrec.xrqfgr.x0.t1) v(xldo.xtrec.xrqfgr.x0.t2)
.save v(xldo.xdivider.xrf1_1.x0.t1) v(xldo.xdivider.xrf1_1.x0.t2)
.save v(xldo.xdivider.xrf2_1.x0.t1) v(xldo.xdivider.xrf2_1.x0.t2)
.save v(xldo.xdivider.xrf2_2.x0.t1) v(xldo.xdivider.xrf2_2.x0.t2)
.save @m.xldo.xtrec.xmo1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xldo.xtrec.xmu1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xldo.xtrec.xmu1r.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
* A hold is false where no circuit can be: vout outside 1.0 V to vin, fb
* outside 0 to vout, vin current outside 0 to 1 mA at rest, or more than vin
* across the body of a res_xhigh_po resistor at any time before its end.
* Then the run is repeated with another step, since a physical result does
* not depend on the step. The resistor nodes exist only in the schematic.
set steps = ( 100n 70n 130n )
set resistors = ( xbias.xrb xbias.xrn xbias.xrc xbias.xrbp xbias.xrp xfirst.xrbn xsecond.xrqfg xtrec.xrqfgo xtrec.xrqfgu xtrec.xrqfgr xdivider.xrf1_1 xdivider.xrf2_1 xdivider.xrf2_2 )
let ends = vector(5)
let ends[0] = 120u
let ends[1] = 180u
let ends[2] = 240u
let ends[3] = 360u
let ends[4] = 500u
let held = vector(5)
let supplies = vector(5)
let settled = vector(5)
let valid = vector(5)
foreach step $steps
  tran 0.1u 502u 0 $step uic
  meas tran rest_iq find i(vin) at=120u
  let k = 0
  while k < 5
    let at_end = ends[k]
    let before = ends[k] - 5u
    meas tran held_end find v(vout) at=$&at_end
    meas tran held_before find v(vout) at=$&before
    meas tran held_vin find v(vin) at=$&at_end
    meas tran held_fb find v(xldo.fb) at=$&at_end
    let held[k] = held_end
    let supplies[k] = held_vin
    let settled[k] = abs(held_end - held_before) <= 0.1m
    let valid[k] = (held_end >= 1) & (held_end <= held_vin) & (held_fb >= 0) & (held_fb <= held_end)
    let k = k + 1
  end
  let valid[0] = valid[0] & (-rest_iq >= 0) & (-rest_iq <= 1m)
  foreach resistor $resistors
    let body = abs(v(xldo.{$resistor}.x0.t1) - v(xldo.{$resistor}.x0.t2))
    let k = 0
    while k < 5
      let at_end = ends[k]
      meas tran across max body from=0 to=$&at_end
      let valid[k] = valid[k] & (across <= supplies[k])
      let k = k + 1
    end
  end
  if valid[0] & valid[1] & valid[2] & valid[3] & valid[4]
    break
  end
  echo "the run with a $step step reached a false solution"
end

* each hold is read at its end and 5 us before, and must agree within 0.1 mV
let k = 0
while k < 5
  let at_end = ends[k]
  if valid[k] = 0
    echo "the hold ending at $&at_end s is a false solution"
  end
  if settled[k] = 0
    echo "the hold ending at $&at_end s has not settled"
  end
  let k = k + 1
end
let good = valid & settled

* resting figures at IL = 0
meas tran rest_gate find v(xldo.gate) at=120u
meas tran rest_mo1 find @m.xldo.xtrec.xmo1.msky130_fd_pr__nfet_g5v0d10v5[id] at=120u
meas tran rest_mu1 find @m.xldo.xtrec.xmu1.msky130_fd_pr__pfet_g5v0d10v5[id] at=120u
meas tran rest_mu1r find @m.xldo.xtrec.xmu1r.msky130_fd_pr__pfet_g5v0d10v5[id] at=120u
if good[0]
  let iq_ua = -rest_iq * 1e6
  let gate_headroom_v = supplies[0] - rest_gate
  let mo1_ua = abs(rest_mo1) * 1e6
  let mu1_ua = abs(rest_mu1) * 1e6
  let mu1r_ua = abs(rest_mu1r) * 1e6
  print iq_ua gate_headroom_v mo1_ua mu1_ua mu1r_ua
else
  echo "iq_ua = unmeasured"
  echo "gate_headroom_v = unmeasured"
end

if good[0] & good[1] & good[2] & good[3]
  let loads = held[0,3]
  let vout_min_v = minimum(loads)
  let vout_max_v = maximum(loads)
  let vout_full_load_v = held[3]
  let load_reg_mv_per_ma = (vout_max_v - vout_min_v) * 1000 / 20
  print vout_min_v vout_max_v vout_full_load_v load_reg_mv_per_ma
else
  echo "vout_min_v = unmeasured"
  echo "vout_max_v = unmeasured"
  echo "vout_full_load_v = unmeasured"
  echo "load_reg_mv_per_ma = unmeasured"
end

* vin steps from 2.0 to 3.0 V at full load, so a run at 3.0 V has no line figure
if supplies[4] - supplies[3] < 0.5
  echo "no line regulation: vin starts at the top of its range"
else
  if good[3] & good[4]
    let line_reg_mv_per_v = abs(held[4] - held[3]) * 1000 / (supplies[4] - supplies[3])
    print line_reg_mv_per_v
  else
    echo "line_reg_mv_per_v = unmeasured"
  end
end
.endc
.end
