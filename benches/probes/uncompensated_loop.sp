ldo loop without C_CB, C_CC and C_M: Tian probe at the sense cut
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo.spice
.include cells/ldo_bias.spice
.include cells/ldo_first.spice
.include cells/ldo_second.spice
.include cells/ldo_trec.spice
.include cells/ldo_pass.spice
.include cells/ldo_divider.spice
.param vdd=2.0
.param load=0
.param cl=100p
.csparam load={load}
.temp 27

* R_CC and R_M carry no current once their capacitors are gone, so the
* compensation cell is left empty in place of cells/ldo_compensation.spice.
.subckt ldo_compensation vout gate v1 d1 s6 vss
.ends ldo_compensation

xldo vin vout sense vref vss ldo
vvss vss 0 0
vref vref 0 1.2
vin vin 0 {vdd}
iload vout 0 {load}
cload vout 0 {cl}

* the forward side sense sits vi above the return side vout, ii injects into vout
vi sense vout dc 0 ac 1
ii 0 vout dc 0 ac 0

.control
* the check lives in the constant plot, which every analysis's plot can reach
setplot const
let valid = vector(1)
* gmin stepping can land on a false solution, so source stepping comes first
foreach steps 0 10
  option gminsteps=$steps
  op
  let supply = -i(vin)
  let divider = abs(i(vi))
  let valid[0] = (v(vout) ge 1.7) and (v(vout) le 1.9) and (supply ge load) and (supply le load + 1m) and (divider ge 1u) and (divider le 10u)
  if valid
    break
  end
  echo "false operating point with gminsteps=$steps: vout $&v(vout) V, vin current $&supply A, divider current $&divider A"
end

ac dec 20 1 1g
let tv = -v(vout) / v(sense)
set voltage_plot = "$curplot"
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 1g
let ti = (1 + i(vi)) / (-i(vi))
let ratio = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)

* the margin at every unity crossing, the first crossing for the GBW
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
    echo "unity crossing at $&crossing Hz, margin $&margin degrees"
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
  echo "no unity crossing between 1 Hz and 1 GHz"
  let least = 0
end

if valid eq 0
  echo "pm_deg = unmeasured"
else
  let pm_deg = least
  let gbw_khz = unity / 1000
  print pm_deg gbw_khz
end
.endc
.end
