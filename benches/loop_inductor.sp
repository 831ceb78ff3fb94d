ldo loop bench: the loop broken between vout and sense by an inductor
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
.temp 27

xldo vin vout sense vref vss ldo
vvss vss 0 0
vref vref 0 1.2
vin vin 0 dc {vdd}
cload vout 0 100p
iload vout 0 dc 0

* 1 kH closes the loop for the operating point. It has 6.3 MOhm at 1 kHz,
* so from a few kHz up it lies far above vout's own impedance and the loop
* is open. Below that the reading carries the inductor's current and is not
* the loop gain, but every unity crossing lies far above. 1 F joins sense to
* the source from a fraction of a hertz up.
lbreak vout sense 1k
cdrive drive sense 1
vdrive drive 0 dc 0 ac 1

.control
set loads = ( 0 1m 20m )
* A transient from zero (optran) would leave sense at 0 V behind 1 F and
* 1 kH and vout at vin, a false operating point. Source stepping comes first
* instead, gmin stepping after it, and the point is checked either way.
set gmin_steps = ( 0 10 )
set capacitances = ( 0 100p )

* results live in the constant plot, which every analysis's plot can reach
setplot const
let margins = vector(6)
let bandwidths = vector(6)
let valid = vector(6)

* loop gain of each condition, read at every unity crossing
let n = 0
foreach cl $capacitances
  alter cload c = $cl
  foreach il $loads
    alter iload dc = $il
    foreach steps $gmin_steps
      option gminsteps=$steps
      op
      let supply = -i(vin)
      let divider = abs(i(lbreak))
      let valid[n] = (v(vout) ge 1.7) and (v(vout) le 1.9) and (supply ge $il) and (supply le $il + 1m) and (divider ge 1u) and (divider le 10u)
      if valid[n]
        break
      end
      echo "false operating point at IL $il A, C_L $cl F with gminsteps=$steps: vout $&v(vout) V, vin current $&supply A, divider current $&divider A"
    end
    ac dec 20 1 1g
    let ratio = -v(vout) / v(sense)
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
    let margins[n] = least
    let bandwidths[n] = unity
    let n = n + 1
  end
end

let n = 0
foreach cl $capacitances
  foreach il $loads
    if valid[n] eq 0
      echo "IL $il A, C_L $cl F: false operating point, no margin"
      echo "pm_deg = unmeasured"
    else
      let pm_deg = margins[n]
      let gbw_khz = bandwidths[n] / 1000
      print pm_deg gbw_khz
    end
    let n = n + 1
  end
end
.endc
.end
