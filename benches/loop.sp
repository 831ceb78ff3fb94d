ldo loop bench: Tian probe at the sense cut, supply rejection and load pulse ring-down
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

* The transient operating points fail with KLU at 125 C, timestep too small
* after overflows in the resistor models, so this bench keeps Sparse 1.3.
.options sparse

xldo vin vout sense vref vss ldo
vvss vss 0 0
vref vref 0 1.2
* The pwl of vin holds it at vdd until the ring-down transient ramps it from
* zero. A transient started from an operating point began at some corners from
* a false solution other than the one that the op command had found.
vin vin 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})
cload vout 0 100p

* The loop is broken at sense. vi lifts the forward side sense above the
* return side vout, ii injects a current into vout.
vi sense vout dc 0 ac 1
ii 0 vout dc 0 ac 0

* gload sets the load of each ac run, scaled by the unit source so that it
* ramps with the supplies while the operating point is found. ipulse carries
* the whole load of the transient: 10 uA at IL = 0, then 1 mA and 20 mA, each
* pulsed by 1%.
vunit unit 0 dc 1
gload vout 0 unit 0 0
ipulse vout 0 dc 0 pwl(0 0 180u 0 180.01u 10u 200u 10u 200.01u 0
+ 220u 0 221u 1m 260u 1m 260.01u 1.01m 280u 1.01m 280.01u 1m
+ 300u 1m 305u 20m 345u 20m 345.01u 20.2m 365u 20.2m 365.01u 20m 385u 20m)

.control
set loads = ( 0 1m 20m )
* Gmin stepping lands on false solutions at some corners, with a kilovolt
* across the divider where the res_xhigh_po model turns negative, and source
* stepping trips over the same model's power terms. Each operating point is
* therefore found by a transient of 150 us from all nodes at zero, with the
* sources ramped over 10 us as the block powers up. That transient can fall
* into the same false solution at one step and not at another, so a false
* point is sought again with the next step, as the dc bench does.
set steps = ( 200n 130n 70n )
set capacitances = ( 0 100p )

* results live in the constant plot, which every analysis's plot can reach
setplot const
let probed = vector(6)
let bandwidths = vector(6)
let valid = vector(6)
let ringing = vector(6)
let ring_found = vector(6)
let settled = vector(6)
let drifting = vector(6)
let starts = vector(6)
let supply_voltage = vector(1)
let n = 0
while n lt 6
  let ringing[n] = 180
  let settled[n] = 1
  let drifting[n] = 0
  let ring_found[n] = 0
  let n = n + 1
end
let starts[0] = 180u
let starts[1] = 200u
let starts[2] = 260u
let starts[3] = 280u
let starts[4] = 345u
let starts[5] = 365u

* loop gain of each condition, read at every unity crossing
let n = 0
foreach cl $capacitances
  alter cload c = $cl
  foreach il $loads
    alter gload gain = $il
    foreach step $steps
      optran 0 0 0 $step 150u 10u
      op
      let supply = -i(vin)
      let divider = abs(i(vi))
      let valid[n] = (v(vout) ge 1.7) and (v(vout) le 1.9) and (supply ge $il) and (supply le $il + 1m) and (divider ge 1u) and (divider le 10u)
      let supply_voltage = v(vin)
      if valid[n]
        break
      end
      echo "false operating point at IL $il A, C_L $cl F with a $step step: vout $&v(vout) V, vin current $&supply A, divider current $&divider A"
    end
    alter vin ac = 0
    alter vi ac = 1
    alter ii ac = 0
    ac dec 20 1 1g
    let tv = -v(vout) / v(sense)
    set voltage_plot = "$curplot"
    alter vi ac = 0
    alter ii ac = 1
    ac dec 20 1 1g
    let ti = (1 + i(vi)) / (-i(vi))
    let ratio = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
    let magnitude = db(ratio)
    let phase = cph(ratio) * 180 / pi
    let logf = ln(real(frequency))
    let points = length(magnitude)
    let least = 1000
    let unity = 0
    let k = 0
    while k lt points - 1
      let below = magnitude[k] lt 0
      let next_below = magnitude[k+1] lt 0
      if below ne next_below
        let x = magnitude[k] / (magnitude[k] - magnitude[k+1])
        let crossing = exp(logf[k] + x * (logf[k+1] - logf[k]))
        let margin = 180 + phase[k] + x * (phase[k+1] - phase[k])
        if margin lt least
          let least = margin
        end
        if unity eq 0
          let unity = crossing
        end
      end
      let k = k + 1
    end
    if unity eq 0
      if magnitude[0] lt 0
        echo "no unity crossing at IL $il A, C_L $cl F: the loop gain stays below 0 dB"
      else
        echo "no unity crossing at IL $il A, C_L $cl F: the loop gain stays above 0 dB up to 1 GHz"
      end
      let least = 0
    end
    let probed[n] = least
    let bandwidths[n] = unity

    * supply rejection with the loop closed, at IL 0 and 20 mA with 100 pF
    if ($cl eq 100p) and ($il ne 1m)
      alter vi ac = 0
      alter ii ac = 0
      alter vin ac = 1
      ac lin 1 1k 1k
      let psrr_1k_db = -db(v(vout))
      if valid[n]
        print psrr_1k_db
      else
        echo "psrr_1k_db = unmeasured"
      end
    end
    let n = n + 1
  end
end

* Each transient powers the block up from zero with vin ramped over 10 us and
* pulses each condition's load once from 180 us on, after the slowest
* start-up. After each edge the deck walks the response and records its
* extremes, each one only once the response has turned back from it by 0.5% of
* the window's largest excursion, so neither solver noise nor the step through
* the output resistance counts as one. The damping ratio comes from the swing
* into the first and the second extreme of the same sign, one period apart. A
* window ends where the next load change begins.
alter gload gain = 0
alter vin ac = 0
let top = supply_voltage
alter @vin[pwl] = [ 0 0 10e-6 $&top 1 $&top ]
* A power-up can end in a false state, with vout below ground, at one step
* and not at another, so it is run again with a finer step where vout lies
* outside 1.7 to 1.9 V before any condition's first pulse.
set ring_steps = ( 20n 13n )
let n = 0
foreach cl $capacitances
  alter cload c = $cl
  foreach ring_step $ring_steps
    tran 10n 385u 0 $ring_step uic
    meas tran before_first find v(vout) at=179.9u
    meas tran before_second find v(vout) at=259.9u
    meas tran before_third find v(vout) at=344.9u
    let lowest = min(before_first, min(before_second, before_third))
    let highest = max(before_first, max(before_second, before_third))
    if (lowest ge 1.7) and (highest le 1.9)
      break
    end
    echo "false power-up at C_L $cl F with a $ring_step step: vout from $&lowest to $&highest V before the pulses"
  end
  let points = length(time)
  let k = 0
  let edge = 0
  while edge lt 6
    let start = starts[edge]
    let stop = start + 19.9u
    let condition = n + floor(edge / 2)
    let high = points - 1
    while high - k gt 1
      let middle = floor((k + high) / 2)
      if time[middle] lt start
        let k = middle
      else
        let high = middle
      end
    end
    let k = high
    let resting = v(vout)[k - 1]
    if (resting lt 1.7) or (resting gt 1.9)
      let settled[condition] = 0
      echo "false transient at IL condition $&condition, C_L $cl F: vout $&resting V before the pulse"
    end

    * The first edge after the power-up must find vout settled: its means over
    * the two 5 us before the edge agree within 0.5 mV. Means, so that a loop
    * that rings on its own still reaches the ring-down and prints 0.
    let early = start - 5u
    let earlier = start - 10u
    meas tran level_before avg v(vout) from=$&earlier to=$&early
    meas tran level_last avg v(vout) from=$&early to=$&start
    let drift = abs(level_last - level_before)
    if (edge eq 0) and (drift gt 0.5m)
      let drifting[condition] = 1
      echo "unsettled transient at IL condition $&condition, C_L $cl F: vout moved $&drift V in the 5 us before the pulse"
    end

    * the response is turned so that its first excursion is positive
    let sense_of_edge = 1
    if edge - 2 * floor(edge / 2) eq 0
      let sense_of_edge = -1
    end
    let excursion = abs(v(vout) - resting)
    meas tran largest max excursion from=$&start to=$&stop
    let hysteresis = 5e-3 * largest
    let extremes = vector(4)
    let found = 0
    let rising = 1
    let running = 0
    while (k lt points) and (found lt 4)
      if time[k] ge stop
        break
      end
      let w = sense_of_edge * (v(vout)[k] - resting)
      if rising
        if w gt running
          let running = w
        else
          if w lt running - hysteresis
            let extremes[found] = running
            let found = found + 1
            let rising = 0
            let running = w
          end
        end
      else
        if w lt running
          let running = w
        else
          if w gt running + hysteresis
            let extremes[found] = running
            let found = found + 1
            let rising = 1
            let running = w
          end
        end
      end
      let k = k + 1
    end

    if found lt 4
      echo "edge at $&start s, C_L $cl F: no second extreme of the same sign, too damped to read"
    else
      let swing = extremes[0] - extremes[1]
      let next_swing = extremes[2] - extremes[3]
      if next_swing ge swing
        echo "edge at $&start s, C_L $cl F: swings $&swing and $&next_swing V, the ringing does not decay"
        let margin = 0
      else
        let decrement = -ln(next_swing / swing)
        let zeta = decrement / sqrt(4 * pi * pi + decrement * decrement)
        let zeta_squared = zeta * zeta
        let margin = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta_squared * zeta_squared) - 2 * zeta_squared)) * 180 / pi
        echo "edge at $&start s, C_L $cl F: swings $&swing and $&next_swing V, damping $&zeta, margin $&margin degrees"
      end
      let ring_found[condition] = 1
      if margin lt ringing[condition]
        let ringing[condition] = margin
      end
    end
    let edge = edge + 1
  end
  let n = n + 3
end

* the lower of the probe's margin and the ring-down's for each condition
let n = 0
foreach cl $capacitances
  foreach il $loads
    let probe_pm_deg = probed[n]
    let ring_pm = ringing[n]
    let gbw_khz = bandwidths[n] / 1000
    * a drifting start is read only where the ringing does not decay anyway
    let undamped = ring_found[n] and (ring_pm eq 0)
    if valid[n] and settled[n] and ((drifting[n] eq 0) or undamped)
      if ring_found[n] and (ring_pm lt probe_pm_deg)
        let pm_deg = ring_pm
        echo "IL $il A, C_L $cl F: pm_deg from the ring-down, $&ring_pm degrees, the probe reads $&probe_pm_deg"
      else
        let pm_deg = probe_pm_deg
        echo "IL $il A, C_L $cl F: pm_deg from the probe, $&probe_pm_deg degrees"
      end
      print pm_deg gbw_khz probe_pm_deg
    else
      if valid[n] and settled[n]
        echo "IL $il A, C_L $cl F: vout had not settled before the pulse, no margin"
        echo "pm_deg = unmeasured"
      else
        if settled[n] and undamped
          echo "IL $il A, C_L $cl F: no operating point for the probe, and the ring-down does not decay"
          let pm_deg = 0
          print pm_deg
        else
          echo "IL $il A, C_L $cl F: no valid operating point or transient, no margin"
          echo "pm_deg = unmeasured"
        end
      end
      echo "gbw_khz = unmeasured"
      echo "probe_pm_deg = unmeasured"
    end
    let n = n + 1
  end
end
.endc
.end
