ldo line step bench: vin steps by 1 V in 1 us and back at IL 0 and 20 mA, C_L = 100 pF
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
cload vout 0 100p

* the load and vin are written by the control section below
iload vout 0 dc 0 pwl(0 0 1 0)
vin vin 0 dc 2.0 pwl(0 2.0 1 2.0)

.save v(vout) v(vin) i(vin) i(vsense) v(xldo.gate) v(xldo.xtrec.og)

.control
* vin rises from 2.0 to 3.0 V in 1 us at 1 us and falls back 10 us after
* reaching the top. The rows name both levels, so vdd does not set them.
let low = 2.0
let high = 3.0

* Vectors made before the first analysis live in the constant plot, which
* every analysis's plot reaches, and keep their values across the runs below.
let offset = 0
let rise = 0
let fall = 0
let stop = 0
let valid = 0

* Each load runs first from its operating point at VIN = 2.0 V. Where that
* point is false, the block is powered up from zero instead, with vin ramped
* over 10 us and the load ramped over 20 us from 150 us, and the steps start
* at 230 us, ten of the longest allowed return time constants after the load
* ramp ends.
*
* Each edge prints both excursions, referenced to the settled vout before the
* rise, because the settled levels at the two supplies differ by the line
* regulation alone and vout is not settled 10 us after the rise. A rising vin
* can also pull vout down, where a detector coupled to a node that follows vin
* fires. An edge's window runs to the start of the next edge, and an
* excursion that never passes the reference is 0.
set loads = ( 0 20m )
set starts = ( 0 230u )
foreach load $loads
  foreach start $starts
    let offset = $start
    let rise = offset + 1u
    let top = rise + 1u
    let fall = rise + 11u
    let bottom = fall + 1u
    let stop = fall + 11u
    if offset eq 0
      alter @iload[pwl] = [ 0 $load 1 $load ]
      alter @vin[pwl] = [ 0 $&low $&rise $&low $&top $&high $&fall $&high $&bottom $&low $&stop $&low ]
      optran 0 0 0 100n 150u 10u
      tran 5n $&stop 0 20n
    else
      alter @iload[pwl] = [ 0 0 150e-6 0 170e-6 $load 1 $load ]
      alter @vin[pwl] = [ 0 0 10e-6 $&low $&rise $&low $&top $&high $&fall $&high $&bottom $&low $&stop $&low ]
      tran 5n $&stop 0 20n uic
    end

    * A start is false where no circuit can be: vout outside 1.7 to 1.9 V or
    * moving by more than 0.1 mV in the 0.5 us before the rise, the vin
    * current outside the load to 1 mA above it, the divider current at sense
    * outside 1 to 10 uA, or the pass gate or MO1's gate outside 0 to vin.
    let before = rise - 0.5u
    meas tran level_before find v(vout) at=$&before
    meas tran level find v(vout) at=$&rise
    meas tran supply find v(vin) at=$&rise
    meas tran current find i(vin) at=$&rise
    meas tran divider find i(vsense) at=$&rise
    meas tran gate find v(xldo.gate) at=$&rise
    meas tran og find v(xldo.xtrec.og) at=$&rise
    let outputs = (level ge 1.7) and (level le 1.9) and (abs(level - level_before) le 0.1m)
    let currents = (-current ge $load) and (-current le $load + 1m) and (divider ge 1u) and (divider le 10u)
    let nets = (gate ge 0) and (gate le supply) and (og ge 0) and (og le supply)
    let valid = outputs and currents and nets
    if valid
      break
    end
    echo "the start at $start s at IL $load A is false: vout $&level V, vin current $&current A, divider current $&divider A"
  end

  if valid
    meas tran peak_rise max v(vout) from=$&rise to=$&fall
    meas tran dip_rise min v(vout) from=$&rise to=$&fall
    meas tran peak_fall max v(vout) from=$&fall to=$&stop
    meas tran dip_fall min v(vout) from=$&fall to=$&stop
    let excursions = vector(4)
    let excursions[0] = 1000 * (peak_rise - level)
    let excursions[1] = 1000 * (level - dip_rise)
    let excursions[2] = 1000 * (peak_fall - level)
    let excursions[3] = 1000 * (level - dip_fall)
    let excursions = excursions * (excursions gt 0) + 0
    let overshoot_mv = excursions[0]
    let undershoot_mv = excursions[1]
    echo "rise at IL $load A:"
    print overshoot_mv undershoot_mv
    let overshoot_mv = excursions[2]
    let undershoot_mv = excursions[3]
    echo "fall at IL $load A:"
    print overshoot_mv undershoot_mv
  else
    echo "no valid start at IL $load A, no figures for the rise and the fall"
    echo "overshoot_mv = unmeasured"
    echo "undershoot_mv = unmeasured"
    echo "overshoot_mv = unmeasured"
    echo "undershoot_mv = unmeasured"
  end
end
.endc
.end
