# hand-written sizes until bin/ldo-sizer size writes this file; widths and lengths in um
# pass device: one finger of the first cut (architecture, "First-cut sizes"), 150 fingers
pass {
    width 3000
    finger_width 20
    length 0.5
}

# divider: three 200 kOhm res_xhigh_po units of the 1.41 um body, 3 uA at 1.8 V
divider {
    unit_width 1.41
    unit_length 135.4
    units 3
    dummies 2
}

# reference: beta multiplier of 2 against 16 nfet units, R_B of 148 kOhm; mirrors are whole units, as the kit's VT moves with W
reference {
    diode {w 1 l 4 m 2}
    degenerated {w 1 l 4 m 16}
    resistor_length 20
    mirror {w 2 l 4 m 2}
}

# start-up: three 20 um pull-ups in series; the sense device, four times the reference diode, pulls them down once the reference runs
startup {
    pullup {w 0.42 l 20}
    pullups 3
    sense {w 1 l 4 m 8}
    inject {w 1 l 1}
}

# replica biases: whole units of the reference mirror, 0.37 uA each at tt, 27 C, where the shift resistors drop 0.21 to 0.27 V
bias {
    tail_source {w 2 l 4 m 2}
    bn_source {w 2 l 4}
    cn_source {w 2 l 4 m 2}
    cn_diode {w 1 l 2}
    n_source {w 2 l 4}
    n_replica {w 2 l 1}
    n_shift_length 100
    clamp_source {w 2 l 4}
    clamp_replica {w 4 l 1}
    clamp_shift_length 76
    bp_diode {w 4 l 1}
    bp_sink {w 1 l 4}
    bp_shift_length 81
    p_replica {w 1.5 l 2}
    p_sink {w 1 l 4}
    p_shift_length 87
}

# first stage: input pair at 0.093 uA/um, 15.9 S/A in the nfet L = 4 um table; pair and loads of 32 um2 each for an estimated 2.5 mV offset sigma
first {
    input {w 4 l 4 m 2}
    follower {w 4 l 4}
    sink {w 8 l 1}
    ncascode {w 4 l 1}
    pcascode {w 4 l 1}
    load {w 4 l 8}
    bn_diode {w 4 l 1}
    bn_shift_length 81
}

# second stage: M13 at 8 times the V_CN replica, 5.9 uA at tt, 27 C; R_QFG of 6.0 MOhm with C_A gives about 5.8 us
second {
    driver {w 16 l 1}
    pcascode {w 4 l 1 m 4}
    ncascode {w 4 l 1 m 2}
    sink {w 1 l 2 m 8}
    qfg_length 813
    coupling_units 1
}

# transient enhancement: MU1 and MU1R 12/2 um (architecture), MU2 to MU3 1:2 at 3/0.5 um, same R_QFG as the second stage
trec {
    overshoot {w 2 l 1 m 10}
    clamp {w 4 l 1}
    undershoot {w 1.5 l 2 m 8}
    mirror {w 3 l 0.5}
    qfg_length 813
    coupling_units 1
}

# compensation: model first cut of C_CB and C_CC; R_CC cut to about 31 kOhm and C_M raised to 4 units after load pulses rang at VIN 3.0 V, -40 C; R_CC and R_M in res_high_po
compensation {
    c_cb_units 5
    c_cc_units 4
    c_m_units 4
    r_cc_length 30
    r_m_length 58
}

# MIM unit: 20 x 20 um of cap_mim_m3_1, 0.81 pF
mim {
    side 20
}
