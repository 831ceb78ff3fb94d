# Small-signal parameters of the first-cut design at tt, 27 C, VIN 2.0 V, in SI units.
# The error amplifier devices are first-cut choices: M1 to M4 nfet 4/1 um and
# M5 to M8 pfet 4/1 um (M7, M8 4/2 um) at 0.5 uA, M16 pfet 8/1 um and M13 to
# M15 4/1 um (M15 8/1 um) at 4 uA. Each gm and ro comes from the gm/ID tables
# through bin/ldo-sizer gmid DEVICE L --id-w ID_W, ro being (gm/gds)/gm.
# The pass device rows are tests/cases/model_first_cut_pass.sp times 150 fingers.

vref 1.2                  # architecture, ports
divider {
    r_f1 200e3            # first-cut sizes, one 200 kOhm unit
    r_f2 400e3            # first-cut sizes, two units
}
first {
    gm 9.32e-6            # M1 nfet 4/1 at 0.125 uA/um, 18.64 S/A
    r 2.67e9              # gm3 ro3 ro1 (7.89 GOhm) parallel gm6 ro6 ro8 (4.03 GOhm)
    c 53e-15              # M16 gate 11.9 fF, C_A in series with M13 gate and R_QFG end 31 fF, drains 10 fF
}
buffers {
    gm_icb 9.32e-6        # M3 nfet 4/1 at 0.125 uA/um, 18.64 S/A, whose source takes C_CB
    gm_mirror 6.73e-6     # M7 and M8 pfet 4/2 at 0.125 uA/um, 13.46 S/A
    c_mirror 33e-15       # gates of M7 and M8 2 x 11.3 fF, drains 10 fF
    gm_6 8.61e-6          # M6, the same
}
second {
    gm 99.6e-6            # M16 pfet 8/1 at 0.5 uA/um (49.3 uS) and M13 nfet 4/1 at 1 uA/um (52.4 uS) times 0.96 through C_A
    r 212e6               # gm15 ro15 ro16 (270 MOhm) parallel gm14 ro14 ro13 (976 MOhm)
    c 30e-15              # drains of M14 and M15, ends of R_CC and R_M, estimated
}
pass {
    0 {
        gm 63.5e-6        # model_first_cut_pass.sp, 3.0 uA
        r 338e3           # 1/gds
        c_gate 1.230e-12  # cgg
        c_drain 0.722e-12 # cdd and the drain junction
    }
    0.001 {
        gm 15.51e-3
        r 1067
        c_gate 1.849e-12
        c_drain 0.754e-12
    }
    0.02 {
        gm 50.06e-3       # the device is in triode at VSD 0.2 V, gm/gds 0.72
        r 14.37
        c_gate 2.912e-12
        c_drain 1.573e-12
    }
}
compensation {
    c_cb 3.9e-12          # chosen by trials of this model, rounded
    r_cc 68e3             # the same
    c_cc 3.3e-12          # the same
    r_m 57e3              # the same
    c_m 0.82e-12          # the same
}
load_capacitances {0 100e-12}   # specification
ea_load 20e-12                  # the reference paper's error amplifier load
