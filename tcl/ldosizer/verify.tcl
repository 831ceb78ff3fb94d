namespace eval ldosizer::verify {
    namespace export hand simulate report design_of model loops unjudged compare table \
        later_crossings unjudged_table

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable bench [file join $root benches dc.sp]
    variable loop_bench [file join $root benches loop.sp]
    variable inductor_bench [file join $root benches loop_inductor.sp]
    variable uncompensated_probe [file join $root benches probes uncompensated_loop.sp]
    variable amplifier_probe [file join $root benches probes error_amplifier.sp]
    variable resting_probe [file join $root benches probes resting_currents.sp]

    # a comparison of loops is met within these: GBW as a fraction of the
    # reference's, margin in degrees
    variable bounds {gbw 0.30 pm 10.0}

    # res_xhigh_po at tt, ohm per um of length, heads included (the kit model
    # at 27 C: the 0.35 um body is 0.271 um wide electrically)
    variable ohm_per_um {0.35 7380.0 1.41 1477.0}

    # res_high_po of the 0.35 um body at tt, 27 C: ohm per um and both heads
    variable high_po {ohm_per_um 995.0 heads 964.0}

    variable vref 1.2

    # body effect of nfet_g5v0d10v5: K1 of the kit's model card, and a surface
    # potential of 0.85 V
    variable body_coefficient 0.88
    variable surface_potential 0.85

    # the figures of the dc bench and of the resting currents probe that
    # verify prints
    variable figures {iq_ua vout_min_v vout_max_v vout_full_load_v load_reg_mv_per_ma gate_headroom_v}
    variable resting_figures {mo1_ua mu1_ua mu1r_ua}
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

proc ldosizer::verify::high_po_resistance {length} {
    variable high_po
    expr {[dict get $high_po ohm_per_um] * $length + [dict get $high_po heads]}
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
    set resistor [high_po_resistance [dict get $sizes reference resistor_length]]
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
# dc bench and the resting currents probe on them at tt, 27 C, VIN 2.0 V.
proc ldosizer::verify::simulate {sizes source folder} {
    variable bench
    variable figures
    variable resting_probe
    variable resting_figures
    file delete -force $folder
    ldosizer::netlist::write $sizes $source [file join $folder cells]
    set here [pwd]
    cd $folder
    set status [catch {
        set result [ldosizer::ngspice::run $bench [file join $folder run] -corner tt -figures $figures]
        set resting [ldosizer::ngspice::run $resting_probe [file join $folder resting] -corner tt -figures $resting_figures]
    } message]
    cd $here
    if {$status} {
        return -code error -errorcode {LDOSIZER VERIFY} $message
    }
    set values {}
    foreach name $figures {
        dict set values $name [lindex [dict get $result $name] end]
    }
    foreach name $resting_figures {
        dict set values $name [lindex [dict get $resting $name] end]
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
# so that the model's figures belong to the netlist that is simulated. The
# rows hold the model's GBW and its least margin over every unity crossing.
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
    set evaluated [dict get $result compensation evaluated]
    set rows {}
    foreach row [dict get $evaluated rows] {
        lappend rows [dict create current [dict get $row current] capacitance [dict get $row capacitance] \
            gbw [dict get $row gbw] pm [dict get $row pm] crossings [dict get $row crossings]]
    }
    set uncompensated {}
    foreach row [dict get $evaluated uncompensated] {
        lappend uncompensated [dict create current [dict get $row current] capacitance [dict get $row capacitance] \
            gbw [dict get $row gbw] pm [dict get $row pm]]
    }
    set amplifier [dict create load [dict get $design compensation ea_load] \
        gbw [dict get $evaluated ea gbw] pm [dict get $evaluated ea pm]]
    return [dict create rows $rows uncompensated $uncompensated amplifier $amplifier]
}

proc ldosizer::verify::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        fail "'$text' is not a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# The load conditions of a loop deck in the order it prints them: each
# capacitance of its `set capacitances` line with each current of its
# `set loads` line.
proc ldosizer::verify::deck_conditions {deck} {
    if {![file readable $deck]} {
        fail "cannot read $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    foreach name {loads capacitances} {
        set lines [regexp -all -inline -line "^\\s*set $name = \\((\[^)\]*)\\)" $text]
        if {[llength $lines] != 2} {
            fail "$deck has no single line 'set $name = ( ... )' to read its load conditions from"
        }
        set $name {}
        foreach word [lindex $lines 1] {
            lappend $name [spice_number $word]
        }
    }
    set conditions {}
    foreach capacitance $capacitances {
        foreach current $loads {
            lappend conditions [list $current $capacitance]
        }
    }
    return $conditions
}

# Runs a deck with the tool's cells in folder at tt and VIN 2.0 V. The decks
# run at 27 C, ngspice's default where a deck has no .temp line.
proc ldosizer::verify::run_deck {deck folder name params figures {unmeasured {}}} {
    set here [pwd]
    cd $folder
    set status [catch {ldosizer::ngspice::run $deck [file join $folder $name] -corner tt \
        -params [dict merge {vdd 2.0} $params] -figures $figures -unmeasured $unmeasured} result]
    cd $here
    if {$status} {
        fail $result
    }
    return $result
}

# One row for each condition of the deck from its lists of figures.
proc ldosizer::verify::bench_rows {deck figures gbw_name pm_name} {
    set conditions [deck_conditions $deck]
    set count [llength $conditions]
    foreach name [list $gbw_name $pm_name] {
        if {[llength [dict get $figures $name]] != $count} {
            fail "[file tail $deck] printed [llength [dict get $figures $name]] values of $name for its $count load conditions"
        }
    }
    set rows {}
    foreach condition $conditions gbw [dict get $figures $gbw_name] pm [dict get $figures $pm_name] {
        lassign $condition current capacitance
        if {$gbw ne "unmeasured"} {
            set gbw [expr {$gbw * 1e3}]
        }
        lappend rows [dict create current $current capacitance $capacitance gbw $gbw pm $pm]
    }
    return $rows
}

# The loop bench's Tian probe and the inductor break on the netlist of the
# sizes, each as a row of GBW and least margin for each load condition.
proc ldosizer::verify::loops {sizes source folder} {
    variable loop_bench
    variable inductor_bench
    file mkdir $folder
    ldosizer::netlist::write $sizes $source [file join $folder cells]
    set probed [run_deck $loop_bench $folder loop {} {gbw_khz probe_pm_deg} {gbw_khz probe_pm_deg}]
    set broken [run_deck $inductor_bench $folder loop_inductor {} {gbw_khz pm_deg} {gbw_khz pm_deg}]
    return [dict create \
        probe [bench_rows $loop_bench $probed gbw_khz probe_pm_deg] \
        inductor [bench_rows $inductor_bench $broken gbw_khz pm_deg]]
}

# The model's loop without C_CB, C_CC and C_M at its highest load capacitance,
# and its error amplifier alone, each beside its probe on the netlist of the
# sizes. Those figures are printed and not judged.
proc ldosizer::verify::unjudged {sizes source model folder} {
    variable uncompensated_probe
    variable amplifier_probe
    set row {}
    foreach candidate [dict get $model uncompensated] {
        if {$row eq "" || [dict get $candidate capacitance] > [dict get $row capacitance]} {
            set row $candidate
        }
    }
    if {$row eq ""} {
        fail "the model has no margin without compensation"
    }
    file mkdir $folder
    ldosizer::netlist::write $sizes $source [file join $folder cells]
    set figures [run_deck $uncompensated_probe $folder uncompensated \
        [list load [dict get $row current] cl [dict get $row capacitance]] {gbw_khz pm_deg}]
    set uncompensated [dict merge $row [dict create \
        simulated_gbw [expr {[lindex [dict get $figures gbw_khz] 0] * 1e3}] simulated_pm [lindex [dict get $figures pm_deg] 0]]]

    set amplifier [dict get $model amplifier]
    set figures [run_deck $amplifier_probe $folder amplifier [list load [dict get $amplifier load]] {gbw_khz pm_deg}]
    dict set amplifier simulated_gbw [expr {[lindex [dict get $figures gbw_khz] 0] * 1e3}]
    dict set amplifier simulated_pm [lindex [dict get $figures pm_deg] 0]
    return [dict create uncompensated $uncompensated amplifier $amplifier]
}

proc ldosizer::verify::condition_name {current capacitance} {
    format "IL %g mA, C_L %g pF" [expr {$current * 1e3}] [expr {$capacitance * 1e12}]
}

# Rows keyed by their load condition. A row without a numeric current,
# capacitance, GBW or margin, or a condition listed twice, is refused.
proc ldosizer::verify::keyed {name rows} {
    set result {}
    foreach row $rows {
        if {[catch {dict size $row}]} {
            fail "a row of the $name is not a dict: '$row'"
        }
        foreach key {current capacitance gbw pm} {
            if {![dict exists $row $key]} {
                fail "a row of the $name has no $key: '$row'"
            }
            set value [dict get $row $key]
            if {$key in {gbw pm} && $value eq "unmeasured"} {
                continue
            }
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                fail "a row of the $name has a $key that is not a finite number: '$value'"
            }
        }
        set key [format "%.6g %.6g" [dict get $row current] [dict get $row capacitance]]
        if {[dict exists $result $key]} {
            fail "the $name lists [condition_name [dict get $row current] [dict get $row capacitance]] twice"
        }
        dict set result $key $row
    }
    return $result
}

# The candidate's GBW and least margin against the reference's at each load
# condition. A condition misses when the GBW differs by more than the bound's
# fraction of the reference's, when the margins differ by more than its
# degrees, when either side has no unity crossing, or when either side lacks
# the condition.
proc ldosizer::verify::compare {reference_name reference candidate_name candidate} {
    variable bounds
    set gbw_bound [dict get $bounds gbw]
    set pm_bound [dict get $bounds pm]
    set by_reference [keyed $reference_name $reference]
    set by_candidate [keyed $candidate_name $candidate]
    set keys [dict keys $by_reference]
    foreach key [dict keys $by_candidate] {
        if {$key ni $keys} {
            lappend keys $key
        }
    }
    if {[llength $keys] == 0} {
        fail "neither the $reference_name nor the $candidate_name has a load condition"
    }

    set rows {}
    set misses {}
    set missed {}
    foreach key $keys {
        lassign $key current capacitance
        set condition [condition_name $current $capacitance]
        set row [dict create current $current capacitance $capacitance misses {}]
        set present 1
        foreach {side name table} [list reference $reference_name $by_reference candidate $candidate_name $by_candidate] {
            if {![dict exists $table $key]} {
                dict lappend row misses "missing from the $name"
                set present 0
                continue
            }
            if {"unmeasured" in [list [dict get $table $key gbw] [dict get $table $key pm]]} {
                dict lappend row misses "no valid operating point in the $name"
                set present 0
                continue
            }
            dict set row ${side}_gbw [dict get $table $key gbw]
            dict set row ${side}_pm [dict get $table $key pm]
            if {[dict get $table $key gbw] <= 0} {
                dict lappend row misses "no unity crossing in the $name"
                set present 0
            }
        }
        if {$present} {
            set gbw_difference [expr {[dict get $row candidate_gbw] / [dict get $row reference_gbw] - 1}]
            set pm_difference [expr {[dict get $row candidate_pm] - [dict get $row reference_pm]}]
            dict set row gbw_difference $gbw_difference
            dict set row pm_difference $pm_difference
            if {abs($gbw_difference) > $gbw_bound} {
                dict lappend row misses [format "the %s's GBW is %.1f%% %s the %s's" $candidate_name \
                    [expr {abs($gbw_difference) * 100}] [expr {$gbw_difference > 0 ? "above" : "below"}] $reference_name]
            }
            if {abs($pm_difference) > $pm_bound} {
                dict lappend row misses [format "the %s's margin is %.1f degrees %s the %s's" $candidate_name \
                    [expr {abs($pm_difference)}] [expr {$pm_difference > 0 ? "above" : "below"}] $reference_name]
            }
        }
        foreach miss [dict get $row misses] {
            lappend misses "$condition: $miss"
        }
        if {[llength [dict get $row misses]]} {
            lappend missed $condition
        }
        lappend rows $row
    }
    return [dict create met [expr {[llength $misses] == 0}] misses $misses missed $missed rows $rows \
        reference $reference_name candidate $candidate_name]
}

# a signed figure, with a difference that rounds to nothing shown as 0.0
proc ldosizer::verify::signed {value} {
    set text [format %+.1f $value]
    if {$text in {+0.0 -0.0}} {
        return 0.0
    }
    return $text
}

proc ldosizer::verify::table {title comparison} {
    variable bounds
    set reference [dict get $comparison reference]
    set candidate [dict get $comparison candidate]
    set lines [list $title ""]
    set columns {%-6s %-6s %12s %12s %10s %12s %12s %10s  %s}
    lappend lines [string trimright [format $columns IL C_L "GBW $candidate" "GBW $reference" difference \
        "PM $candidate" "PM $reference" difference ""]]
    lappend lines [string trimright [format $columns mA pF kHz kHz % deg deg deg ""]]
    foreach row [dict get $comparison rows] {
        set cells [list [format %g [expr {[dict get $row current] * 1e3}]] [format %g [expr {[dict get $row capacitance] * 1e12}]]]
        foreach {key scale format} {candidate_gbw 1e-3 %.1f reference_gbw 1e-3 %.1f gbw_difference 100 signed
                candidate_pm 1 %.1f reference_pm 1 %.1f pm_difference 1 signed} {
            if {![dict exists $row $key]} {
                lappend cells -
            } elseif {$format eq "signed"} {
                lappend cells [signed [expr {[dict get $row $key] * $scale}]]
            } else {
                lappend cells [format $format [expr {[dict get $row $key] * $scale}]]
            }
        }
        if {[llength [dict get $row misses]]} {
            lappend cells miss
        } else {
            lappend cells met
        }
        lappend lines [string trimright [format $columns {*}$cells]]
    }
    lappend lines "" [format "PM is the least margin over every unity crossing, GBW the first crossing; the bounds are %g%% of the %s's GBW and %g degrees" \
        [expr {[dict get $bounds gbw] * 100}] $reference [dict get $bounds pm]]
    if {[dict get $comparison met]} {
        lappend lines "met at every condition"
    } else {
        lappend lines "not met:"
        foreach miss [dict get $comparison misses] {
            lappend lines "  $miss"
        }
    }
    return [join $lines \n]
}

# The model's conditions whose least margin lies at a crossing after the first.
proc ldosizer::verify::later_crossings {rows} {
    set lines {}
    foreach row $rows {
        set crossings [dict get $row crossings]
        if {[llength $crossings] < 2} continue
        set least [lindex [lsort -real -index 1 $crossings] 0]
        if {$least eq [lindex $crossings 0]} continue
        lappend lines [format "%s: the model's least margin, %.1f degrees, lies at its crossing at %.4g MHz; its first crossing has %.1f degrees" \
            [condition_name [dict get $row current] [dict get $row capacitance]] \
            [lindex $least 1] [expr {[lindex $least 0] / 1e6}] [lindex $crossings 0 1]]
    }
    return $lines
}

proc ldosizer::verify::unjudged_table {unjudged} {
    variable uncompensated_probe
    variable amplifier_probe
    variable root
    set lines [list "printed and not judged: the model beside a probe, tt, 27 C, VIN = 2.0 V" ""]
    set columns {%-46s %10s %10s %10s %10s %10s %10s}
    lappend lines [string trimright [format $columns "" "GBW model" "GBW probe" difference "PM model" "PM probe" difference]]
    lappend lines [string trimright [format $columns "" kHz kHz % deg deg deg]]
    set uncompensated [dict get $unjudged uncompensated]
    set amplifier [dict get $unjudged amplifier]
    foreach {label row} [list \
        "without C_CB, C_CC, C_M, [condition_name [dict get $uncompensated current] [dict get $uncompensated capacitance]]" $uncompensated \
        [format "error amplifier with %g pF" [expr {[dict get $amplifier load] * 1e12}]] $amplifier] {
        # a probe without a unity crossing prints a GBW of 0
        set difference -
        if {[dict get $row simulated_gbw] > 0} {
            set difference [signed [expr {([dict get $row gbw] / [dict get $row simulated_gbw] - 1) * 100}]]
        }
        lappend lines [format $columns $label \
            [format %.1f [expr {[dict get $row gbw] / 1e3}]] [format %.1f [expr {[dict get $row simulated_gbw] / 1e3}]] \
            $difference [format %.1f [dict get $row pm]] [format %.1f [dict get $row simulated_pm]] \
            [signed [expr {[dict get $row pm] - [dict get $row simulated_pm]}]]]
    }
    set prefix [string length $root/]
    lappend lines "" "probes: [string range $uncompensated_probe $prefix end] and [string range $amplifier_probe $prefix end]"
    return [join $lines \n]
}

proc ldosizer::verify::report {hand simulated} {
    variable resting_figures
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
    foreach {name unit} {vout_max_v V vout_full_load_v V load_reg_mv_per_ma mV/mA gate_headroom_v V} {
        lappend lines [format "%-24s %12.6g %s" $name [dict get $simulated $name] $unit]
    }
    lappend lines "" "resting currents by benches/probes/resting_currents.sp, schematic only"
    foreach name $resting_figures {
        lappend lines [format "%-24s %12.6g %s" $name [dict get $simulated $name] uA]
    }
    return [join $lines \n]
}
