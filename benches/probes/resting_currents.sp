ldo resting currents of the transient enhancement devices MO1, MU1 and MU1R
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

* The power-up and rest of benches/dc.sp. The drain currents are read from
* devices by their schematic names, which an extracted netlist renumbers, so
* this probe runs on the schematic only.
xldo vin vout vout vref vss ldo
vvss vss 0 0
vref vref 0 1.2
vin vin 0 pwl(0 0 10u {vdd})

.save v(vout) v(vin) i(vin) v(xldo.fb)
.save @m.xldo.xtrec.xmo1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xldo.xtrec.xmu1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xldo.xtrec.xmu1r.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
* the rest is false with vout outside 1.0 V to vin, fb outside 0 to vout or
* the vin current outside 0 to 1 mA, and the run is then repeated
set steps = ( 2u 1.4u 1u )
let valid = 0
foreach step $steps
  tran 0.1u 200u 0 $step uic
  meas tran rest_vout find v(vout) at=200u
  meas tran rest_vin find v(vin) at=200u
  meas tran rest_fb find v(xldo.fb) at=200u
  meas tran rest_iq find i(vin) at=200u
  let valid = (rest_vout ge 1) and (rest_vout le rest_vin) and (rest_fb ge 0) and (rest_fb le rest_vout) and (-rest_iq ge 0) and (-rest_iq le 1m)
  if valid
    break
  end
  echo "the run with a $step step reached a false solution"
end

meas tran rest_mo1 find @m.xldo.xtrec.xmo1.msky130_fd_pr__nfet_g5v0d10v5[id] at=200u
meas tran rest_mu1 find @m.xldo.xtrec.xmu1.msky130_fd_pr__pfet_g5v0d10v5[id] at=200u
meas tran rest_mu1r find @m.xldo.xtrec.xmu1r.msky130_fd_pr__pfet_g5v0d10v5[id] at=200u
if valid
  let mo1_ua = abs(rest_mo1) * 1e6
  let mu1_ua = abs(rest_mu1) * 1e6
  let mu1r_ua = abs(rest_mu1r) * 1e6
  print mo1_ua mu1_ua mu1r_ua
else
  echo "mo1_ua = unmeasured"
  echo "mu1_ua = unmeasured"
  echo "mu1r_ua = unmeasured"
end
.endc
.end
