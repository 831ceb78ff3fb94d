kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 2.0
temp = 27

[[spec]]
name = "iq"
figure = "dc.iq_ua"
max = 30
unit = "uA"
at = {vdd = [2.0, 3.0]}

[[spec]]
name = "vout_dropout"
figure = "dc.vout_full_load_v"
min = 1.78
unit = "V"
at = {vdd = 2.0}

[[spec]]
name = "vout_high"
figure = "dc.vout_max_v"
max = 1.836
unit = "V"
at = {vdd = [2.0, 3.0]}
