* Stand-in for ldo in benches/dc.sp, for the bench's false-solution guard.
* Every port and labelled net is set by the parameters below, which the
* tests change one at a time. As given, each sits well inside the guard.
.param vout_above_vin=-0.1
.param vout_level=5
.param vout_drift=0
.param vout_ripple=0
.param fb_above_vout=-0.6
.param quiescent=10u
.param from_vref=0
.param gate_fraction=0.5
.param gate_offset=0
.param gate_kick=0
.param og_fraction=0.3
.param og_offset=0
.param og_kick=0

.subckt ldo vin vout sense vref vss
* vout is driven from vin, so that the load is drawn from vin, and carries a
* ripple in the last 5 us of the rest, which ends at 200 us
bout vout_held vin v = min(vout_above_vin, vout_level - v(vin)) + vout_drift * time
vripple vout vout_held pwl(0 0 196u 0 197u {vout_ripple} 198u 0 199u {vout_ripple} 199.5u 0)
rf1 sense fb 200k
bfb fb vss v = v(sense) + fb_above_vout
iq vin vss dc {quiescent}
iref vref vss dc {from_vref}
bgate gate_held vss v = gate_fraction * v(vin) + gate_offset
vgate gate gate_held pwl(0 0 50u 0 51u {gate_kick} 52u 0)
xtrec vin vss standin_trec
.ends ldo

.subckt standin_trec vin vss
bog og_held vss v = og_fraction * v(vin) + og_offset
vog og og_held pwl(0 0 50u 0 51u {og_kick} 52u 0)
.ends standin_trec
