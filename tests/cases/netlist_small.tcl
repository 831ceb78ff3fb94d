# small sizes for the netlist writer's test: two pass fingers, two start-up pull-ups, one unit of each capacitor
pass {width 40 finger_width 20 length 0.6}
divider {unit_width 1.41 unit_length 100 units 3 dummies 0}
reference {diode {w 1 l 2} degenerated {w 4 l 2} resistor_length 10 mirror {w 2 l 2}}
startup {pullup {w 0.42 l 10} pullups 2 sense {w 4 l 2} inject {w 0.5 l 1}}
bias {
    tail_source {w 2 l 2} bn_source {w 1 l 2} cn_source {w 2 l 2} cn_diode {w 0.5 l 1}
    n_source {w 1 l 2} n_replica {w 1 l 1} n_shift_length 50
    clamp_source {w 1 l 2} clamp_replica {w 2 l 1} clamp_shift_length 51
    bp_diode {w 2 l 1} bp_sink {w 0.5 l 2} bp_shift_length 52
    p_replica {w 1 l 1} p_sink {w 0.5 l 2} p_shift_length 53
}
first {
    input {w 4 l 2} follower {w 2 l 2} sink {w 4 l 0.5} ncascode {w 2 l 0.5}
    pcascode {w 2 l 0.5} load {w 2 l 4} bn_diode {w 1 l 0.5} bn_shift_length 40
}
second {driver {w 8 l 0.5} pcascode {w 8 l 0.5} ncascode {w 4 l 0.5} sink {w 4 l 1} qfg_length 400 coupling_units 1}
trec {overshoot {w 10 l 0.5} clamp {w 2 l 0.5} undershoot {w 6 l 1} mirror {w 1.5 l 0.5} qfg_length 401 coupling_units 2}
compensation {c_cb_units 1 c_cc_units 1 c_m_units 1 r_cc_length 11 r_m_length 12}
mim {side 10}
