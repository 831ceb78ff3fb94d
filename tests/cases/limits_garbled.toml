[[spec]]
name = "iq"
figure = "dc.iq_ua"
max 30
unit = "uA"
