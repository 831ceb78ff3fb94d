ldo error amplifier alone: Tian probe from the pass gate back to the reference input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo_bias.spice
.include cells/ldo_first.spice
.include cells/ldo_second.spice
.include cells/ldo_compensation.spice
.param vdd=2.0
.param load=20p
.temp 27

* The first and second stages with their compensation and the load in place
* of the pass gate, as in the model's error amplifier, which also leaves out
* the transient enhancement. vout is held, so C_CB loads only its buffer,
* and fb sits at the reference voltage.
xbias vin vss tail vbn vbp vcn vn vnc vp ldo_bias
xfirst vin vss in fb tail vbp vbn v1 d1 s6 ldo_first
xsecond vin vss v1 gate vbp vbn vcn ldo_second
xcompensation vout gate v1 d1 s6 vss ldo_compensation
vvss vss 0 0
vin vin 0 {vdd}
vfb fb 0 1.2
vhold vout 0 1.8
cload gate 0 {load}

* the forward side in sits vi above the return side gate, ii injects into gate
vi in gate dc 0 ac 1
ii 0 gate dc 0 ac 0

.control
* the check lives in the constant plot, which every analysis's plot can reach
setplot const
let valid = vector(1)
* gmin stepping can land on a false solution, so source stepping comes first
foreach steps 0 10
  option gminsteps=$steps
  op
  let valid[0] = (v(gate) ge 1.1) and (v(gate) le 1.3)
  if valid
    break
  end
  echo "false operating point with gminsteps=$steps: the pass gate at $&v(gate) V, not within 0.1 V of fb"
end

ac dec 20 1 1g
let tv = -v(gate) / v(in)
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
