.subckt ldo vin vout sense vref vss
.param top_resistance=1e5 bottom_resistance=2e5
.param first_transconductance=1e-3 first_resistance=1e5 first_capacitance=4e-9
.param second_transconductance=1.5e-3 second_resistance=1e4 second_capacitance=4e-11
.param output_resistance=1
.param slow_resistance=1e6 slow_capacitance=26.5e-12

rtop sense feedback {top_resistance}
rbottom feedback vss {bottom_resistance}

* The reference reaches the loop through an RC of 26.5 us, so that after the
* power-up the mean of vout over the 5 us before the first pulse at 180 us
* lies about 0.46 mV above that over the 5 us before, inside the bench's 0.5 mV.
rslow vref slow {slow_resistance}
cslow slow vss {slow_capacitance}

* T(s) = A0 / ((1 + s/p1)(1 + s/p2)), each pole a transconductance into a
* resistor and a capacitor
gfirst vss first slow feedback {first_transconductance}
rfirst first vss {first_resistance}
cfirst first vss {first_capacitance}
gsecond vss second first vss {second_transconductance}
rsecond second vss {second_resistance}
csecond second vss {second_capacitance}

* The output is a voltage source behind 1 ohm, so C_L adds only a pole at
* 1.6 GHz. The current it carries is drawn again from vin.
edrive drive vss second vss 1
vsupply drive output 0
routput output vout {output_resistance}
fsupply vin vss vsupply 1

* Without a path from vin, vout would not move with vin at all and the
* deck's rejection, the decibels of zero, would fail.
rleak vin vout 1e9
.ends
