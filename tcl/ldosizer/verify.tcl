namespace eval ldosizer::verify {
    namespace export hand simulate report

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench [file join $root benches dc.sp]

    # res_xhigh_po at tt, ohm per um of length, heads included (the kit model
    # at 27 C: the 0.35 um body is 0.271 um wide electrically)
    variable ohm_per_um {0.35 7380.0 1.41 1477.0}

    variable vref 1.2

    # body effect of nfet_g5v0d10v5: K1 of the kit's model card, and a surface
    # potential of 0.85 V
    variable body_coefficient 0.88
    variable surface_potential 0.85

    # the figures of the dc bench that verify prints
    variable figures {iq_ua vout_min_v vout_max_v vout_full_load_v load_reg_mv_per_ma gate_headroom_v mo1_ua mu1_ua mu1r_ua}
}

proc ldosizer::verify::fail {message} {
    return -code error -errorcode {LDOSIZER VERIFY} $message
}

# the drawn width of a device entry: its width times its count of units
proc ldosizer::verify::width {size} {
    expr {[dict get $size w] * ([dict exists $size m] ? [dict get $size m] : 1)}
}

proc ldosizer::verify::resistance {width length} {
    variable ohm_per_um
    if {![dict exists $ohm_per_um $width]} {
        fail "no sheet value for a res_xhigh_po body of $width um"
    }
    expr {[dict get $ohm_per_um $width] * $length}
}

# The beta multiplier holds VGS(MB1) - VGS(MB2) = I R_B. Both VGS come from
# the nfet table at the reference length, which is taken with the source on
# the body, so MB2's threshold is raised by hand for its source at I R_B.
proc ldosizer::verify::reference_current {sizes} {
    variable body_coefficient
    variable surface_potential
    set diode [dict get $sizes reference diode]
    set degenerated [dict get $sizes reference degenerated]
    set length [dict get $diode l]
    if {[dict get $degenerated l] != $length} {
        fail "the reference pair has unequal lengths"
    }
    set resistor [resistance 0.35 [dict get $sizes reference resistor_length]]
    set narrow [width $diode]
    set wide [width $degenerated]

    set low 1e-9
    set high 1e-4
    for {set step 0} {$step < 60} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set vgs_diode [dict get [ldosizer::gmid::lookup_current nfet $length [expr {$current / $narrow}]] vgs]
        set vgs_wide [dict get [ldosizer::gmid::lookup_current nfet $length [expr {$current / $wide}]] vgs]
        set source [expr {$current * $resistor}]
        set vgs_wide [expr {$vgs_wide + $body_coefficient * (sqrt($surface_potential + $source) - sqrt($surface_potential))}]
        if {$vgs_diode - $vgs_wide > $current * $resistor} {
            set low $current
        } else {
            set high $current
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Every branch current is a whole number of mirror units of the reference.
# The first stage's loads carry twice the tail current, since the input pair
# is twice the followers' width at their VGS, and M13 copies V_CN's diode.
proc ldosizer::verify::hand {sizes} {
    variable vref
    set reference [reference_current $sizes]
    set pmos_unit [width [dict get $sizes reference mirror]]
    set nmos_unit [width [dict get $sizes reference diode]]
    set bias [dict get $sizes bias]

    foreach source {tail_source bn_source cn_source n_source clamp_source} {
        dict set currents $source [expr {$reference * [width [dict get $bias $source]] / $pmos_unit}]
    }
    foreach sink {bp_sink p_sink} {
        dict set currents $sink [expr {$reference * [width [dict get $bias $sink]] / $nmos_unit}]
    }
    set input_ratio [expr {double([width [dict get $sizes first input]]) / [width [dict get $sizes first follower]]}]
    dict set currents first_stage [expr {$input_ratio * [dict get $currents tail_source]}]
    set sink_ratio [expr {double([width [dict get $sizes second sink]]) / [width [dict get $bias cn_diode]]}]
    dict set currents second_stage [expr {$sink_ratio * [dict get $currents cn_source]}]
    dict set currents reference [expr {2 * $reference}]

    # the writer puts a third of the units above fb
    set divider [dict get $sizes divider]
    set units [dict get $divider units]
    set ratio [expr {double($units) / ($units - $units / 3)}]
    set vout [expr {$ratio * $vref}]
    set unit [resistance [dict get $divider unit_width] [dict get $divider unit_length]]
    dict set currents divider [expr {$vout / ($units * $unit)}]

    set iq 0
    foreach value [dict values $currents] {
        set iq [expr {$iq + $value}]
    }
    return [dict create reference_ua [expr {$reference * 1e6}] iq_ua [expr {$iq * 1e6}] \
        vout_v $vout branches $currents]
}

# Writes the block's netlists from the sizes into folder/cells and runs the
# dc bench on them at tt, 27 C, VIN 2.0 V.
proc ldosizer::verify::simulate {sizes source folder} {
    variable bench
    variable figures
    file delete -force $folder
    ldosizer::netlist::write $sizes $source [file join $folder cells]
    set here [pwd]
    cd $folder
    set status [catch {ldosizer::ngspice::run $bench [file join $folder run] -corner tt -figures $figures} result]
    cd $here
    if {$status} {
        return -code error -errorcode {LDOSIZER VERIFY} $result
    }
    set values {}
    foreach name $figures {
        dict set values $name [lindex [dict get $result $name] end]
    }
    return $values
}

proc ldosizer::verify::report {hand simulated} {
    set lines [list "dc bench at tt, 27 C, VIN = 2.0 V, beside the hand calculation" ""]
    lappend lines [format "%-24s %12s %12s %10s" figure hand simulated difference]
    foreach {label key figure unit scale} {
        "quiescent current" iq_ua iq_ua uA 1
        "vout at IL = 0" vout_v vout_min_v mV 1000
    } {
        set expected [dict get $hand $key]
        set value [dict get $simulated $figure]
        lappend lines [format "%-24s %12.4g %12.4g %8.3g %s" $label $expected $value \
            [expr {($value - $expected) * $scale}] $unit]
    }
    lappend lines "" [format "reference current by the nfet table: %.3f uA" [dict get $hand reference_ua]] \
        "the start-up pull-ups and the transient enhancement devices are left out of the hand figure" ""
    foreach {name unit} {vout_max_v V vout_full_load_v V load_reg_mv_per_ma mV/mA gate_headroom_v V mo1_ua uA mu1_ua uA mu1r_ua uA} {
        lappend lines [format "%-24s %12.6g %s" $name [dict get $simulated $name] $unit]
    }
    return [join $lines \n]
}
