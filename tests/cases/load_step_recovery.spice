.param level=1.8 output_resistance=0.1 release_resistance=4 step_resistance=6 recovery=2e-6
.param bias_current=60e-6 sense_resistance=6e5
.param gate_drop=0.5 gate_slope=20 og_level=0.5 og_resistance=1e5 og_capacitance=5e-11

.subckt trec gate vss
cog gate og {og_capacitance}
rog og rest {og_resistance}
vrest rest vss {og_level}
.ends

.subckt ldo vin vout sense vref vss
rsense sense vss {sense_resistance}
ibias vin vss {bias_current}

* lag follows the output current through a first-order lag at one volt an ampere
blag vss lag i = i(vcurrent)
rlag lag vss 1
clag lag vss {recovery}

* the output current's departure from its lag moves vout, more on a step than on a release
bdrive drive vss v = level - release_resistance * min(i(vcurrent) - v(lag), 0) - step_resistance * max(i(vcurrent) - v(lag), 0)
vcurrent drive output 0
routput output vout {output_resistance}
fsupply vin vss vcurrent 1

bgate gate vss v = v(vin) - gate_drop - gate_slope * i(vcurrent)
xtrec gate vss trec
.ends
