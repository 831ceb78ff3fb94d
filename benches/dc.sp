ldo dc bench: quiescent current and output voltage over load and supply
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
.options method=gear trtol=1

xldo vin vout sense vref vss ldo
vsense vout sense 0
vvss vss 0 0
vref vref 0 1.2

* The block powers up in a transient and every figure is read where it has
* settled. A dc sweep or a bare operating point of this loop falls into false
* solutions at some corners and samples, because the res_xhigh_po model turns
* negative some hundred volts across a resistor. A transient stays on the
* physical solution far more often and also proves the start-up.
vin vin 0 pwl(0 0 10u {vdd} 401u {vdd} 441u 3.0)
iload vout 0 pwl(0 0 201u 0 221u 1m 251u 1m 271u 5m 301u 5m 321u 20m)

.save v(vout) v(vin) i(vin) i(vsense) i(vvss) v(xldo.gate) v(xldo.xtrec.og)

.control
* Only ports and the nets that the top cell labels are read, so that the
* bench runs on the extracted block. A hold is false where no circuit can be:
* vout outside 1.0 V to vin, the divider current at sense outside 0 to 6 uA
* (it is 3 uA, and negative with fb above vout), a current returned through
* vss outside 0 to 1 mA, at rest a vin current outside 0 to 1 mA, or the pass
* gate or MO1's gate outside 0 to vin at the end of the hold or more than
* 0.5 V beyond the rails before it. Then the run is repeated with another
* step, since a physical result does not depend on the step.
set steps = ( 2u 1.4u 1u )
let ends = vector(5)
let ends[0] = 200u
let ends[1] = 250u
let ends[2] = 300u
let ends[3] = 400u
let ends[4] = 540u
let held = vector(5)
let supplies = vector(5)
let gates = vector(5)
let settled = vector(5)
let valid = vector(5)

* Gear integration with a truncation tolerance of 1 keeps the step short at
* the edges and through an oscillation and lets it grow to 2 us in a settled
* hold. The trapezoidal rule at such steps leaves a ripple that does not
* decay. Each hold ends 1 us before the next edge or the end of the run.
foreach step $steps
  tran 0.1u 541u 0 $step uic
  let k = 0
  while k lt 5
    let at_end = ends[k]
    let before = ends[k] - 5u
    meas tran held_end find v(vout) at=$&at_end
    meas tran held_before find v(vout) at=$&before
    meas tran held_top max v(vout) from=$&before to=$&at_end
    meas tran held_bottom min v(vout) from=$&before to=$&at_end
    meas tran held_vin find v(vin) at=$&at_end
    meas tran held_gate find v(xldo.gate) at=$&at_end
    meas tran held_og find v(xldo.xtrec.og) at=$&at_end
    meas tran held_sense find i(vsense) at=$&at_end
    meas tran held_vss find i(vvss) at=$&at_end
    meas tran gate_top max v(xldo.gate) from=0 to=$&at_end
    meas tran gate_bottom min v(xldo.gate) from=0 to=$&at_end
    meas tran og_top max v(xldo.xtrec.og) from=0 to=$&at_end
    meas tran og_bottom min v(xldo.xtrec.og) from=0 to=$&at_end
    let held[k] = held_end
    let supplies[k] = held_vin
    let gates[k] = held_gate
    let settled[k] = (abs(held_end - held_before) le 0.1m) and (held_top - held_bottom le 0.1m)
    let outputs = (held_end ge 1) and (held_end le held_vin)
    let currents = (held_sense ge 0) and (held_sense le 6u) and (held_vss ge 0) and (held_vss le 1m)
    let nets = (held_gate ge 0) and (held_gate le held_vin) and (held_og ge 0) and (held_og le held_vin)
    let swings = (gate_bottom ge -0.5) and (gate_top le held_vin + 0.5) and (og_bottom ge -0.5) and (og_top le held_vin + 0.5)
    let valid[k] = outputs and currents and nets and swings
    let k = k + 1
  end
  let rest_end = ends[0]
  meas tran rest_iq find i(vin) at=$&rest_end
  let valid[0] = valid[0] and (-rest_iq ge 0) and (-rest_iq le 1m)
  if valid[0] and valid[1] and valid[2] and valid[3] and valid[4]
    break
  end
  echo "the run with a $step step reached a false solution"
end

* each hold is read at its end and 5 us before, which must agree within
* 0.1 mV, and vout must stay within 0.1 mV between the two
let k = 0
while k lt 5
  let at_end = ends[k]
  if valid[k] eq 0
    echo "the hold ending at $&at_end s is a false solution"
  end
  if settled[k] eq 0
    echo "the hold ending at $&at_end s has not settled"
  end
  let k = k + 1
end
let good = valid and settled

* resting figures at IL = 0
if good[0]
  let iq_ua = -rest_iq * 1e6
  let gate_headroom_v = supplies[0] - gates[0]
  print iq_ua gate_headroom_v
else
  echo "iq_ua = unmeasured"
  echo "gate_headroom_v = unmeasured"
end

if good[0] and good[1] and good[2] and good[3]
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
if supplies[4] - supplies[3] lt 0.5
  echo "no line regulation: vin starts at the top of its range"
else
  if good[3] and good[4]
    let line_reg_mv_per_v = abs(held[4] - held[3]) * 1000 / (supplies[4] - supplies[3])
    print line_reg_mv_per_v
  else
    echo "line_reg_mv_per_v = unmeasured"
  end
end
.endc
.end
