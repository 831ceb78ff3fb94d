.subckt ldo vin vout sense vref vss
.param inner_bandwidth=5e6 node_resistance=4e4 output_transconductance=1e-2 gate_capacitance=1e-9
.param outer_bandwidth=100 outer_capacitance=1e-9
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

* The inner loop, closed at vout, is an integrator into a transconductance from
* vin into vout, loaded by node_resistance and the divider. It crosses unity at
* inner_bandwidth with one pole, and C_L adds a second pole at 1 / (R C_L) far
* below, which leaves it very lightly damped.
gfirst vss gate level vout {6.283185307179586 * inner_bandwidth * gate_capacitance / (output_transconductance * node_resistance * (top_resistance + bottom_resistance) / (node_resistance + top_resistance + bottom_resistance))}
cgate gate vss {gate_capacitance}
goutput vin vout gate vss {output_transconductance}
rnode vout vss {node_resistance}

* Without a path from vin, vout would not move with vin at all and the
* deck's rejection, the decibels of zero, would fail.
rleak vin vout 1e9
.ends
