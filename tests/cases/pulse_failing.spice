.subckt ldo vin vout sense vref vss
.param level=1.8 output_resistance=10

* From 30 us vout's source takes the root of a negative number, and the
* transient aborts with its time step too small before the late window.
* ngspice still prints the late measure, as 0.
vcurrent drive output 0
routput output vout {output_resistance}
bdrive drive vss v = level + (time > 30u ? sqrt(30u - time - 1) : 0)
fsupply vin vss vcurrent 1
.ends
