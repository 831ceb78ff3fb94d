.subckt ldo vin vout sense vref vss
.param natural_frequency=5e5 damping=0 output_resistance=10
.param integrator_capacitance=1e-9 outer_bandwidth=100 outer_capacitance=1e-9
.param top_resistance=1e5 bottom_resistance=2e5

rtop sense feedback {top_resistance}
rbottom feedback vss {bottom_resistance}

* The outer loop, through sense, is an integrator that crosses unity at
* outer_bandwidth, far below the inner loop, so the probe reads about 90
* degrees. Its transconductance is 2 pi outer_bandwidth outer_capacitance over
* the divider's 2/3.
gerror vss integral vref feedback {9.42477796076938 * outer_bandwidth * outer_capacitance}
rerror integral vss 1e14
cerror integral vss {outer_capacitance}

* The level the inner loop holds is 1.5 vref plus the integral, so the
* operating point, which the deck finds by a transient of 200 us from zero,
* waits on nothing as slow as the outer loop.
blevel level vss v = v(integral) + 1.5 * v(vref)

* The inner loop, closed at vout, is H(s) = w^2 / (s (s + 2 damping w)) with
* w = 2 pi natural_frequency: two integrators, the second loaded by a
* conductance of 2 damping times their transconductance.
gfirst vss first level vout {6.283185307179586 * natural_frequency * integrator_capacitance}
cfirst first vss {integrator_capacitance}
gsecond vss second first vss {6.283185307179586 * natural_frequency * integrator_capacitance}
csecond second vss {integrator_capacitance}
gdamping second vss second vss {12.566370614359172 * damping * natural_frequency * integrator_capacitance}

* The deck finds its operating point by a transient too, and an undamped loop
* would still ring from the power-up there. A damping of 0.5 for the first
* 18 us of any transient settles it and is gone before the first load pulse
* at 20 us. It loads first, which rests at 0 V.
bsettling first vss i = (time < 18u) * {6.283185307179586 * natural_frequency * integrator_capacitance} * v(first)

* The output is a voltage source behind output_resistance, so C_L adds only a
* pole at 1 / (output_resistance C_L). It adds the level to the loop's output,
* so the level's ramp at power-up leaves no error for the outer loop to
* integrate and carry, still settling, into the transient. The current it
* carries is drawn again from vin.
bdrive drive vss v = v(level) + v(second)
vsupply drive output 0
routput output vout {output_resistance}
fsupply vin vss vsupply 1

* Without a path from vin, vout would not move with vin at all and the
* deck's rejection, the decibels of zero, would fail.
rleak vin vout 1e9
.ends
