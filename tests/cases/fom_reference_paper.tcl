# the reference paper's own column of Table 2 (section 3.3), 100 ns edge, in SI units
delta_vout 0.222
t_edge 0.1e-6
t_edge_least 0.1e-6
iq 13.8e-6
il 50e-3
il_min 0
t_settle 2.03e-6
c_load 100e-12
lnr 0.027e-3
ldr 0.0014
