namespace eval ldosizer::verify {
    namespace export hand simulate report design_of model probe margins

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench [file join $root benches dc.sp]
    variable probe [file join $root benches probes tian_probe.sp]
    variable linear [file join $root benches probes linear_resistors.spice]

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

# The design file of a sizes file: design/ldo.sizes.tcl comes from design/ldo.tcl.
proc ldosizer::verify::design_of {sizes_path} {
    set name [file tail $sizes_path]
    if {![string match *.sizes.tcl $name]} {
        fail "$sizes_path is not named DESIGN.sizes.tcl, so its design file is not known; name it with --design"
    }
    return [file join [file dirname $sizes_path] [string range $name 0 end-10].tcl]
}

# The sizer is run again on the design file, and its sizes must be the file's,
# so that the model's figures belong to the netlist that is simulated.
proc ldosizer::verify::model {sizes_path design_path folder} {
    set design [ldosizer::size::read $design_path]
    set result [ldosizer::size::run $design $folder]
    set expected [ldosizer::size::text $design $result $design_path]
    set channel [open $sizes_path r]
    set given [read $channel]
    close $channel
    # the first line names the design file as it was given
    if {[lrange [split $given \n] 1 end] ne [lrange [split $expected \n] 1 end]} {
        fail "$sizes_path is not what bin/ldo-sizer size writes from $design_path, so the model's figures would not be its own"
    }
    set rows {}
    foreach row [dict get $result compensation evaluated rows] {
        lappend rows [dict create current [dict get $row current] capacitance [dict get $row capacitance] \
            gbw [dict get $row gbw] first [lindex [dict get $row crossings] 0 1] least [dict get $row pm]]
    }
    return $rows
}

# The Tian probe on the netlist of the sizes at each load condition of the
# model, tt, 27 C, VIN 2.0 V.
proc ldosizer::verify::probe {sizes source rows folder} {
    variable probe
    variable linear
    ldosizer::netlist::write $sizes $source [file join $folder cells]
    file mkdir [file join $folder benches probes]
    file copy -force $linear [file join $folder benches probes]
    set here [pwd]
    cd $folder
    set result {}
    set status [catch {
        foreach row $rows {
            set current [dict get $row current]
            set capacitance [dict get $row capacitance]
            set figures [ldosizer::ngspice::run $probe [file join $folder probe_${current}_$capacitance] -corner tt \
                -params [list vdd 2.0 load $current cl $capacitance] -figures {gbw_hz pm_deg}]
            lappend result [dict create current $current capacitance $capacitance \
                gbw [lindex [dict get $figures gbw_hz] 0] pm [lindex [dict get $figures pm_deg] 0]]
        }
    } message]
    cd $here
    if {$status} {
        return -code error -errorcode {LDOSIZER VERIFY} $message
    }
    return $result
}

proc ldosizer::verify::margins {model probed} {
    if {[llength $model] != [llength $probed]} {
        fail "the model has [llength $model] load conditions and the probe [llength $probed]"
    }
    set lines [list "loop at the sense cut, tt, 27 C, VIN = 2.0 V: the model beside benches/probes/tian_probe.sp" ""]
    lappend lines [format "%-6s %-6s %10s %10s %10s %10s %10s" IL C_L "GBW model" "GBW probe" "PM model" "PM probe" "PM least"]
    lappend lines [format "%-6s %-6s %10s %10s %10s %10s %10s" mA pF kHz kHz deg deg deg]
    foreach row $model measured $probed {
        if {[dict get $row current] != [dict get $measured current] || [dict get $row capacitance] != [dict get $measured capacitance]} {
            fail "the model and the probe list their load conditions in different orders"
        }
        lappend lines [format "%-6g %-6g %10.4g %10.4g %10.1f %10.1f %10.1f" \
            [expr {[dict get $row current] * 1e3}] [expr {[dict get $row capacitance] * 1e12}] \
            [expr {[dict get $row gbw] / 1e3}] [expr {[dict get $measured gbw] / 1e3}] \
            [dict get $row first] [dict get $measured pm] [dict get $row least]]
    }
    lappend lines "" "PM model and PM probe are read at the first unity crossing; PM least is the model's least over every crossing"
    return [join $lines \n]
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
