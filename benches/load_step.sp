ldo load step bench: releases and steps between 20 mA and 0 with 1 us edges at C_L = 100 pF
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

xldo vin vout sense vref vss ldo
vsense vout sense 0
vvss vss 0 0
vref vref 0 1.2
vin vin 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
cload vout 0 100p

* the load's sequence is written by the control section below
iload vout 0 dc 20m pwl(0 20m 1 20m)

.save v(vout) v(vin) i(vin) i(vsense) v(xldo.gate) v(xldo.xtrec.og)

.control
* Every edge lasts edge. The sequence starts at full load: the release at
* 1 us, the step at 40 us, a release 2 us after reaching 20 mA and a step 2 us
* after reaching 0, with 8 us of full load at the end.
let edge = 1u
let first_release = 1u
let first_step = 40u
let second_release = first_step + edge + 2u
let second_step = second_release + edge + 2u
let finish = second_step + edge + 8u
let most = edge / 50
if most gt 20n
  let most = 20n
end

* Vectors made before the first analysis live in the constant plot, which
* every analysis's plot reaches, and keep their values across the runs below.
let offset = 0
let a = 0
let b = 0
let c = 0
let d = 0
let e = 0
let f = 0
let g = 0
let h = 0
let stop = 0
let top = @vin[dc]
let valid = 0

* The sequence runs first from the operating point at 20 mA. Where that
* point is false, the block is powered up from zero instead, with vin ramped
* over 10 us and the load ramped to 20 mA over 20 us from 150 us, and the
* sequence starts at 230 us, ten of the longest allowed return time
* constants after the load ramp ends.
set starts = ( 0 230u )
foreach start $starts
  let offset = $start
  let a = offset + first_release
  let b = a + edge
  let c = offset + first_step
  let d = c + edge
  let e = offset + second_release
  let f = e + edge
  let g = offset + second_step
  let h = g + edge
  let stop = offset + finish
  if offset eq 0
    optran 0 0 0 100n 150u 10u
    alter @iload[pwl] = [ 0 20m $&a 20m $&b 0 $&c 0 $&d 20m $&e 20m $&f 0 $&g 0 $&h 20m $&stop 20m ]
    tran 5n $&stop 0 $&most
  else
    alter @vin[pwl] = [ 0 0 10e-6 $&top 1 $&top ]
    alter @iload[pwl] = [ 0 0 150e-6 0 170e-6 20m $&a 20m $&b 0 $&c 0 $&d 20m $&e 20m $&f 0 $&g 0 $&h 20m $&stop 20m ]
    tran 5n $&stop 0 $&most uic
  end

  * A start is false where no circuit can be: vout outside 1.7 to 1.9 V or
  * moving by more than 0.1 mV in the 0.5 us before the first release, the
  * vin current outside 20 to 21 mA, the divider current at sense outside 1 to
  * 10 uA, or the pass gate or MO1's gate outside 0 to vin.
  let before = a - 0.5u
  meas tran level_before find v(vout) at=$&before
  meas tran level_full find v(vout) at=$&a
  meas tran supply_full find v(vin) at=$&a
  meas tran current_full find i(vin) at=$&a
  meas tran divider_full find i(vsense) at=$&a
  meas tran gate_full find v(xldo.gate) at=$&a
  meas tran og_full find v(xldo.xtrec.og) at=$&a
  let outputs = (level_full ge 1.7) and (level_full le 1.9) and (abs(level_full - level_before) le 0.1m)
  let currents = (-current_full ge 20m) and (-current_full le 21m) and (divider_full ge 1u) and (divider_full le 10u)
  let nets = (gate_full ge 0) and (gate_full le supply_full) and (og_full ge 0) and (og_full le supply_full)
  let valid = outputs and currents and nets
  if valid
    break
  end
  echo "the start at $start s is false: vout $&level_full V, vin current $&current_full A, divider current $&divider_full A"
end

if valid
  * A release is judged by its overshoot and a step by its undershoot, each
  * referenced to the settled vout of the load before it: the full-load level
  * before the first release and the rest level at the end of the long hold
  * at 0. vout is not settled before the second release and the second step,
  * which come 2 us after the edge before them. An edge's window runs to the
  * start of the next edge, and an excursion that never passes the reference
  * is 0.
  meas tran level_rest find v(vout) at=$&c
  meas tran peak_first max v(vout) from=$&a to=$&c
  meas tran dip_first min v(vout) from=$&c to=$&e
  meas tran peak_second max v(vout) from=$&e to=$&g
  meas tran dip_second min v(vout) from=$&g to=$&stop
  let excursions = vector(4)
  let excursions[0] = 1000 * (peak_first - level_full)
  let excursions[1] = 1000 * (peak_second - level_full)
  let excursions[2] = 1000 * (level_rest - dip_first)
  let excursions[3] = 1000 * (level_rest - dip_second)
  let excursions = excursions * (excursions gt 0) + 0
  let overshoot_mv = excursions[0]
  print overshoot_mv
  let overshoot_mv = excursions[1]
  print overshoot_mv
  let undershoot_mv = excursions[2]
  print undershoot_mv
  let undershoot_mv = excursions[3]
  print undershoot_mv

  * Settling is read after the first release and the second step, whose holds
  * are longer than the 3 us limit, from the start of the edge to the time after
  * which vout stays within 1% of the level it settles to. The holds after the
  * first step and the second release last 2 us, too short to show it.
  let points = length(time)
  let index = vector(points)
  let spans = vector(4)
  let spans[0] = a
  let spans[1] = c
  let spans[2] = g
  let spans[3] = stop
  let finals = vector(2)
  let finals[0] = level_rest
  let finals[1] = level_full
  let n = 0
  while n lt 2
    let opening = spans[2 * n]
    let closing = spans[2 * n + 1]
    let final = finals[n]
    let deviation = abs(v(vout) - final) - 0.01 * final
    let last = vecmax(index * (time le closing))
    let outside = (time ge opening) * (time le closing) * (deviation gt 0)
    if deviation[last] gt 0
      echo "the edge at $&opening s has not settled within 1% by $&closing s"
      echo "settle_us = unmeasured"
    else
      let settle_us = 0
      if vecmax(outside) gt 0
        let k = vecmax(index * outside)
        let x = deviation[k] / (deviation[k] - deviation[k + 1])
        let settle_us = (time[k] + x * (time[k + 1] - time[k]) - opening) * 1e6
      end
      print settle_us
    end
    let n = n + 1
  end

  * vin current 30 to 40 us after the sequence starts, with the load at 0
  let window_start = offset + 30u
  meas tran current_release avg i(vin) from=$&window_start to=$&c
  let iq_release_ua = -current_release * 1e6
  print iq_release_ua

  * MO1's gate after the first release: the time from its peak until its
  * excess over the full-load level falls to 37%
  let excess = v(xldo.xtrec.og) - og_full
  let span = (time ge a) * (time le c)
  let peak = vecmax(excess * span)
  if peak lt 10m
    echo "MO1's gate rose by $&peak V after the first release, too little to time"
    echo "qfg_tau_us = unmeasured"
  else
    let target = 0.37 * peak
    let peak_index = vecmin(index + points * (1 - span * (excess ge peak)))
    let after = span * (index gt peak_index) * (excess le target)
    if vecmax(after) eq 0
      echo "MO1's gate stays above 37% of its $&peak V excess until the step"
      echo "qfg_tau_us = unmeasured"
    else
      let k = vecmin(index + points * (1 - after))
      let x = (excess[k - 1] - target) / (excess[k - 1] - excess[k])
      let qfg_tau_us = (time[k - 1] + x * (time[k] - time[k - 1]) - time[peak_index]) * 1e6
      print qfg_tau_us
    end
  end
else
  echo "no valid start, no figures"
  echo "overshoot_mv = unmeasured"
  echo "undershoot_mv = unmeasured"
  echo "settle_us = unmeasured"
  echo "iq_release_ua = unmeasured"
  echo "qfg_tau_us = unmeasured"
end
.endc
.end
