# design targets and choices of the three-stage LDO; read as data by bin/ldo-sizer size
# units are SI (V, A, F, s), except lengths and widths, which are in um

# the specification's ranges and limits
targets {
    vin {2.0 3.0}
    vout 1.8
    vout_full_load 1.78
    vref 1.2
    load_currents {0 1e-3 20e-3}
    load_capacitances {0 100e-12}
    iq 30e-6
    iq_hot 27e-6
    load_edge 1e-6
    undershoot 0.3
    overshoot 0.2
    gate_slew 5e6
    phase_margin 45
    sigma_vout 9e-3
    temperatures {-40 27 125}
}

# design procedure step 1: the weakest drive and the strongest leakage
pass {
    finger_width 20
    length 0.5
    rows 2
    margin 0.25
    drive_headroom 0.3
    drive_vsd 0.2
    drive_corners {ss -40 ss 125 sf -40 sf 125}
    leakage_corners {ff 125 fs 125}
    leakage_vsd {0.2 1.2}
    gate_headroom 0.25
}

# step 2: three equal units, one above fb
divider {
    body 1.41
    current 3e-6
    units 3
    dummies 2
    sigma 3e-3
}

# beta multiplier; the reference current is the nfet table's, with MB2's body effect
reference {
    current 0.66e-6
    length 4
    diode_width 1
    diode_density 0.33e-6
    ratio 8
    mirror_width 2
    mirror_units 2
    body_coefficient 0.88
    surface_potential 0.85
}

# chosen by trials of the supply ramp, not by the tables
startup {
    pullup {w 0.42 l 20}
    pullups 3
    sense_units 8
    inject {w 1 l 1}
}

# currents in units of the reference mirror, shifts in V toward cut-off at the table's unit current
bias {
    tail_units 2
    bn_units 1
    cn_units 2
    n_units 1
    clamp_units 1
    bp_units 1
    p_units 1
    n_shift 0.242
    clamp_shift 0.184
    bp_shift 0.196
    p_shift 0.211
    bn_shift 0.196
}

# step 3: gm/ID of the input pair; the loads for area against the offset
first {
    input {gm_id 15.9 length 4 unit_width 4}
    sink {density 0.28e-6 length 1 unit_width 8}
    ncascode {density 0.185e-6 length 1 unit_width 4}
    pcascode {density 0.185e-6 length 1 unit_width 4}
    load {unit_width 4 lengths {1 2 4 8 16}}
    offset_sigma 4.5e-3
    drain_capacitance 10e-15
}

# step 4: M13 in units of the V_CN diode, M16 by its current density
second {
    current 5.3e-6
    sink_unit {w 1 l 2}
    driver {density 0.37e-6 length 1 unit_width 16}
    pcascode {density 0.37e-6 length 1 unit_width 4}
    ncascode {density 0.74e-6 length 1 unit_width 4}
    drain_capacitance 30e-15
}

# transient enhancement devices; MU2 and MU3 at the minimum length, 1:2
trec {
    overshoot {w 2 l 1 m 10}
    clamp {w 4 l 1}
    undershoot {w 1.5 l 2 m 8}
    mirror {w 3 l 0.5}
    swing 0.15
    rest_budget 1.5e-6
}

# step 6: each coupling capacitor with its R_QFG
qfg {
    coupling_units 1
    time_constant {3e-6 10e-6}
    coupled_fraction 0.85
}

# step 5: C_CB for the GBW; R_CC, C_CC, R_M and C_M chosen with the loop bench's ring-down
compensation {
    gbw 95e3
    p2_z2 {0.8 1.0}
    c_cc_units 4
    c_m_units 20
    r_cc_length 30
    r_m_length 40
    ea_load 20e-12
}

# 20 x 20 um of cap_mim_m3_1
mim {
    side 20
}
