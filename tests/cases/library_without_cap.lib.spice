* two sections of a model library, the second with no capacitor parameters
.lib pp
.param mc_switch=0
.include continuous/parameters_fet_pp.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical__cap_typical.spice
.endl pp

.lib rl
.param mc_switch=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_low.spice
.include continuous/models_fet.spice
.include rescap/res_low__cap_low.spice
.endl rl
