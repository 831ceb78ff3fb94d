ldo start-up bench: vin ramped from 0 to vdd in 10 us at IL = 1 mA, C_L = 100 pF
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
vin vin 0 pwl(0 0 10u {vdd})
cload vout 0 100p

* The load is 1 mA at 1.8 V drawn by a resistor, because a current source
* would pull vout below ground before the block starts.
vload vout load 0
rload load 0 1.8k

.save v(vout) v(vin) i(vin) i(vload) i(vsense) v(xldo.gate)

.control
* 200 us covers the slowest start of the loop bench's power-ups.
let stop = 200u
tran 5n $&stop 0 50n uic

* The end is false where no circuit can be: vout outside 1.7 to 1.9 V, the
* divider current at sense outside 1 to 10 uA, or the pass gate outside 0 to
* vin. It has not settled where vout moves by more than 0.1 mV in its last
* 10 us.
let before = stop - 10u
meas tran level_before find v(vout) at=$&before
meas tran level find v(vout) at=$&stop
meas tran supply find v(vin) at=$&stop
meas tran supply_current find i(vin) at=$&stop
meas tran load_current find i(vload) at=$&stop
meas tran divider find i(vsense) at=$&stop
meas tran gate find v(xldo.gate) at=$&stop
let valid = (level ge 1.7) and (level le 1.9) and (divider ge 1u) and (divider le 10u) and (gate ge 0) and (gate le supply)
let settled = abs(level - level_before) le 0.1m

if valid and settled
  * quiescent current at the end, the vin current less the load's
  let iq_ua = (-supply_current - load_current) * 1e6
  print iq_ua

  * how far vout rises above its settled level, 0 if it never does
  meas tran highest max v(vout) from=0 to=$&stop
  let overshoot_mv = 1000 * (highest - level)
  if overshoot_mv lt 0
    let overshoot_mv = 0
  end
  print overshoot_mv

  * from the start of the ramp until vout stays within 1% of its level
  let deviation = abs(v(vout) - level) - 0.01 * level
  let k = length(time) - 1
  let startup_us = 0
  let searching = 1
  while searching
    let previous = k - 1
    if previous lt 0
      let searching = 0
    else
      if deviation[previous] gt 0
        let x = deviation[previous] / (deviation[previous] - deviation[k])
        let startup_us = (time[previous] + x * (time[k] - time[previous])) * 1e6
        let searching = 0
      else
        let k = previous
      end
    end
  end
  print startup_us
else
  if valid
    echo "vout moved from $&level_before to $&level V in the last 10 us, not settled"
  else
    echo "false end: vout $&level V, divider current $&divider A, pass gate $&gate V"
  end
  echo "iq_ua = unmeasured"
  echo "overshoot_mv = unmeasured"
  echo "startup_us = unmeasured"
end
.endc
.end
