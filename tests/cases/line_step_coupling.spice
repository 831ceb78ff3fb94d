.param level=1.8 supply=2 droop_resistance=1 droop_lag=2e-6
.param line_regulation=5e-3 line_lag=5e-7 coupling=0.05 coupling_per_ampere=1.5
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

* droop and lag follow the output current and vin through first-order lags,
* at one volt an ampere and one volt a volt
bdroop vss droop i = i(vcurrent)
rdroop droop vss 1
cdroop droop vss {droop_lag}
glag vss lag vin vss 1
rlag lag vss 1
clag lag vss {line_lag}

* The coupling takes the load from droop. Taken from the output current, it
* would be a negative output resistance against C_L.
bdrive drive vss v = level - droop_resistance * v(droop) + line_regulation * (v(vin) - supply) + (coupling + coupling_per_ampere * v(droop)) * (v(vin) - v(lag))
vcurrent drive vout 0
fsupply vin vss vcurrent 1

bgate gate vss v = v(vin) - gate_drop - gate_slope * i(vcurrent)
xtrec gate vss trec
.ends
