.param tracking=0.9 coupling=0.1 lead=4e-6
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

* lag follows vin through a first-order lag at one volt a volt
glag vss lag vin vss 1
rlag lag vss 1
clag lag vss {lead}

bdrive drive vss v = tracking * v(vin) + coupling * (v(vin) - v(lag))
vcurrent drive vout 0
fsupply vin vss vcurrent 1

bgate gate vss v = v(vin) - gate_drop - gate_slope * i(vcurrent)
xtrec gate vss trec
.ends
