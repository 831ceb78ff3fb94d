.subckt ldo vin vout sense vref vss
.param natural_frequency=4.75e5 damping=0 transresistance=100 integrator_capacitance=1e-9
.param level=1.8 output_resistance=10

* The load current drives a resonator, x'' + 2 damping w x' + w^2 x = w^2
* transresistance I, from two integrators, and vout falls by x. The
* operating point rests at x = transresistance I, so the resonator moves only
* once the pulse starts.
vcurrent drive output 0
routput output vout {output_resistance}
bdrive drive vss v = level - v(second)
fsupply vin vss vcurrent 1
bfirst vss first i = 6.283185307179586 * natural_frequency * integrator_capacitance * (transresistance * i(vcurrent) - v(second))
cfirst first vss {integrator_capacitance}
gdamping first vss first vss {12.566370614359172 * damping * natural_frequency * integrator_capacitance}
gsecond vss second first vss {6.283185307179586 * natural_frequency * integrator_capacitance}
csecond second vss {integrator_capacitance}
rleak vin vout 1e9
.ends
