ldo at rest: vin current at IL = 0 after the power-up of benches/dc.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ldo.spice
.include cells/ldo_bias.spice
.include cells/ldo_first.spice
.include cells/ldo_second.spice
.include cells/ldo_trec.spice
.include cells/ldo_compensation.spice
.include cells/ldo_pass.spice
.include cells/ldo_divider.spice
.temp 27
.param vdd=2.0
.options method=gear trtol=1

xldo vin vout vout vref vss ldo
vvss vss 0 0
vref vref 0 1.2
vin vin 0 pwl(0 0 10u {vdd})

.control
* the rest is false with vout outside 1.0 V to vin or the vin current outside
* 0 to 1 mA, and the run is then repeated with another step
set steps = ( 2u 1.4u 1u )
let valid = 0
foreach step $steps
  tran 0.1u 200u 0 $step uic
  meas tran rest_vout find v(vout) at=200u
  meas tran rest_vin find v(vin) at=200u
  meas tran rest_before find v(vout) at=195u
  meas tran rest_iq find i(vin) at=200u
  let valid = (rest_vout ge 1) and (rest_vout le rest_vin) and (-rest_iq ge 0) and (-rest_iq le 1m)
  if valid
    break
  end
  echo "the run with a $step step reached a false solution"
end
if valid and (abs(rest_vout - rest_before) le 0.1m)
  let iq_ua = -rest_iq * 1e6
  print iq_ua
else
  echo "iq_ua = unmeasured"
end
.endc
.end
